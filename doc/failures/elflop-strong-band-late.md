# elflop: no strong dead band, and its turns 5.3 ps late of the strong null

The turn runs of both strengths at tt (schematic, benches/inj/run.py
strength_turn_runs at the characterisation's codes: coarse 35, fine 36 for
fine 50, tail code 1, weak_sel 3; build/wip/turns/tt1, 754 and 768 s CPU)
read the strong turns against the strong null (17.80 ps after the strong
pulse centre, from adler.py's strong current angle; the step fit's lock
point gives 17.63 ps) at +5.83 ps (early) and +4.72 ps (late): one period
of the drift (1.09 ps a period) read early and late both high, none both
low. The strong band is an overlap of at most 1.1 ps, half-width -0.55 ps,
centred 5.28 ps late of the null, against the 2 ps the architecture allows
(P8). The weak turns lie at -2.89 and +7.19 ps about the weak null (23.84
ps after the weak pulse centre; adler.py's weak run at these codes does not
hold, so its angle is read at its last period): half-width 5.04 ps,
centred 2.15 ps late.

Cause: the strobes' place against the pulse (pulsegen_strobe_centre and
elflop_crossing in signoff/pending); which part of pulsegen or elflop sets
the strong turns this late was not traced in these runs. The logic reads
both high as it reads both low (dead), so strong injection centres on a
lock phase about 5 ps late of the null, with no band to rest in.

Fix: not made here; as pulsegen_strobe_centre (the strobes moved about
5 ps earlier against the pulse, or elflop's replicas re-centred), then the
turn runs again at every corner. The settling run now takes these measured
bands (a negative half-width as measured); on them at tt (build/wip/turns/
settle_tt, behavioural blocks fitted at the corner, RTL in d_cosim, 385 s
CPU) it does not lock: strong injection holds fine 60 (-7.76 MHz, the
strong lock phase about 5.8 ps late, inside the overlap), the logic goes
weak there, and weak injection (f_L,w 2.852 MHz) slips with the code held:
residual detuning 7.758 MHz, lock never high. The same run with the
overlap read as a band of both low gives the same figures; with the strong
turns moved by hand onto the null (a design variant) it reaches fine 50,
0.289 MHz, and the lock is refused as the phase leaves its window.
