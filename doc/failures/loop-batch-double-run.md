# Transistor loop deck: the analysis ran twice

The first short run of benches/loop/transistor.cir (4 ns at tt,
build/wip/loop/t1/transistor) took 436 s of CPU and printed every block
current as 0. The deck held a `.tran` card and `run` in its `.control`
section. In batch mode ngspice runs the control section first (`run`
made the analysis and its measures) and then the deck's analysis again;
the second pass found the logic's Icarus image already used ("This VVP
simulation has already run and can not be reused"), bridged 0 of its 19
inputs and 44 outputs, and overwrote the measures with those of an empty
window.

Fix: every loop deck (fit.cir, settling.cir, transistor.cir) ends its
control section with `quit`, so the analysis runs once; the bench fails
on the "can not be reused" and "mismatched XSPICE/co-simulator" lines.
A 0.3 ns check of fit.cir then ran once.
