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
bands (a negative half-width as measured), so its lock figures carry them.
