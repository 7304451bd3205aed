# inj bench: the tank deck is slow with the default sparse solver

The injection deck holds the tank with every load it has in the chip. A
3 ns run at tt took 220 s of CPU with ngspice's default SPARSE solver
(build/wip/inj/t1, a machine shared by other runs): 73 s a nanosecond, so
the spur run (about 120 ns) would have taken over two hours.

Fix: `.options klu` in benches/inj/inj.cir. The same deck over 1 ns took
19 s (transient only; KLU is not used for .noise, where the kit's models
break it). Even so a corner needs about 1.5 hours of CPU for the step run,
the two spur runs and the two drift runs; the bench's minutes are set from
the tt run.

The osc bench's decks were tried with KLU as well: at tt the band and step
decks gave the same frequencies as SPARSE to 1 Hz with 20 to 35 % less CPU,
but at fast the calibration deck's operating point failed with KLU
(timestep too small at the first time point, in osc_core's HBT), so the
osc bench keeps SPARSE. The loop's fit deck (benches/loop/fit.cir) keeps
KLU: its free-running and step runs at fast gave the same frequency and the
same f_L (19.027 MHz) as SPARSE, and its free runs passed at tt and slow.

Second attempt at the osc bench (decks of the whole sign-off run of commit
2d08a0a, rerun in build/wip/design/klu): `.options klu rshunt=1e12 gmin=1e-11`
passes the operating point at slow and fast and gives the SPARSE figures
(the fast band edge at coarse 0 fine 128 to 15 kHz, the swing to 5 uV),
but the same band deck run both ways side by side on the loaded machine
took 21.9 s with KLU against 22.7 s with SPARSE. The saving does not pay
for a second solver setting, so the osc bench keeps SPARSE.
