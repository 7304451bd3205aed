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

## At every corner, and the loop on the measured bands

The make plant run of 513099a (schematic; the turn runs beside Adler's
runs and the step run at the characterisation's codes, about 1630 s CPU
each) reads the strong turns at +5.56 / +5.56 ps (tt), +11.23 / +13.52 ps
(slow) and +7.62 / +8.82 ps (fast) after the strong null: offsets 5.56 /
12.38 / 8.22 ps, half-widths 0.00 / 1.15 / 0.60 ps. The weak turns lie at
-2.99 / +7.23 ps (tt) and -2.20 / +8.57 ps (fast) about the weak null. At
slow the weak turn run was refused: read from its record, early turns
about 9.3 ps and late about 23.7 ps after the weak null (14.26 ps after
the weak pulse centre), the late turn past the quarter period in which
the measurement looks; the characterisation records the refusal
(benches/loop/run.py measure_turns) and the settling run is not made at
slow.

The loop bench on these characterisations (design runs
build/wip/design/verify/loop_<corner>, settling run with the RTL in
d_cosim): locked 0 at tt (residual 5.607 MHz) and fast (10.612 MHz), no
settling run at slow. The transistor decks are unchanged by the bands:
count 0 and sign errors 0 at every corner.

Fix, not made: the strobes placed on each strength's null with a strong
dead band of a few ps (finding P8: strobe gates as replicas of the
pulse's NOR stage, so that the strobes track the pulse over corners),
then make plant.

## Third look: the turn runs' reference, and a trim trial at tt

Design runs at tt (schematic, inj.cir at the turn run's codes with
internal nodes saved, and pulsegen.cir; in a separate checkout with
trial cells, run folder build/wip/strobes, not kept) found most of the strong band's
lateness at tt in the measurement, not the circuit. turns_from_turn_run
(benches/inj/run.py) takes the pulse centre from the turn run's two pulsed
periods, where the tank sits about 27 ps off the null; the pulse centre
moves with the tank's phase (the tank couples into the pulse lines through
injpair, 0.13 to 0.3 ps a ps), so it reads 104.91 ps after the reference
edge there against 108.99 ps at the end of the step run and 109.13 ps at
the end of adler's strong run: 4.1 ps early at tt, and in the plant
records 8.4 ps at slow and 2.5 ps at fast. Against the reference edge the
strong turns lie +1.0 to +2.2 ps after the strong null at tt (pulses off
and on), about +3.3 ps at slow and +5.7 ps at fast, half-width about 0;
the weak band at tt lies about 1.1 ps early of its null, half-width 5.1
to 6.1 ps. So the settling runs of the CI run of 9ffa979 took bands made
later by that error; the loop rows stay pending until the turns are
measured against the reference edge (or the pulse delay of the locked
runs) and the plant is made again.

In the chip the strong strobe centre lies +0.2 ps after the locked pulse
centre; pulsegen's bench reads +2.53 ps with no tank on injpair. The
strong band's zero width is set by the strong-only leading-strobe trim (MC7/MC8,
4.5 um), which brings the effective strobe spacing to T0/2. elflop's
replica path cancels qdiv's 11.3 ps delay to within 0.4 to 1.1 ps; its
flops' clock through the level shift is slow (0.12 V 20 ps after its
crossing), so near a turn the decisions stay balanced for 30 to 40 ps and
two runs' first periods disagreed with the drift's turn by 2.5 ps or more.

A trims-only pulsegen trial (tails and power unchanged): the strong-only
trims MC7/MC8 (4.5 um on the leading strobe lines in the committed cell)
moved to the trailing strobe lines at 2.5 um; a new pair of weak-only trims
of 4 um, gate on the leading strobe lines, channel on weak_bar, as MC11/MC12
are on the trail lines; MC11/MC12 from 14 to 13 um. At tt, against the
reference edge: strong centre +0.51 / +1.44 ps (pulses off / on),
half-width 2.85 / 3.00 ps;
weak centre +0.43 / +0.61 ps, half-width 4.24 / 4.41 ps. Trims shift the
strobes by a fixed amount and do not track: about +2.5 ps at slow and +5
ps at fast would remain (estimate, not run). Not taken into the cells:
the trial ran at tt only and the characterisation was not made on it.

Next: the turns and the null referred to the reference edge (or the
locked runs' pulse delay), strobe gates as replicas of the NOR stage
(P8) so that the strobes track the pulse, a sharper clock in elflop's
flops, then make plant and the turn runs at every corner.

## The measurement's fix: turns and nulls against the reference edge

benches/inj/run.py strength_turns now reads each turn as the tank
crossing after the turn run's own reference edge where the decision
turns, and benches/loop/run.py measure_turns subtracts that strength's
null in the same frame: adler.py's null_delay, the pulse centre after the
reference edge over the locked run's last four fitted periods plus the
null after the pulse centre. The pulse centre of the turn run's pulsed
periods is kept in the file (turn_pulse_delay) and not used. The
characterisation's turns section says "reference": "reference edge"; the
settling run refuses a file without it, so the committed files of the
513099a run are refused there until `make plant` is run again.

adler.py at tt on the characterisation's codes (coarse 35, fine 62, tail
code 1, weak_sel 3; schematic; run folder build/wip/plantmeas/adler_tt,
not committed; strong run 142 s CPU, weak 217 s): strong null 126.97 ps after
the reference edge (pulse centre 109.20 ps, null 17.78 ps after it), weak
null 132.13 ps (108.54 + 23.58 ps; the weak run does not hold, read at
its last period): the weak null 5.15 ps after the strong. The same runs
give each strength's free-running frequency at the same code: strong
-78.52 MHz (idle -77.13, conducting -1.39), weak -69.54 MHz (idle -70.17,
conducting +0.63) against the tank without the pair, so the tank runs
8.98 MHz higher under weak than under strong at the same code (weak_step).
settling.cir's free frequency does not follow inj_weak, so its plant
leaves that step out; the settling run's weak residual at tt (7.76 MHz)
is of that size, which was not traced further here.

The turn runs of both strengths at tt, at the same codes (fine 48,
schematic, inj.cir, run folder build/wip/plantmeas/turns_tt, not
committed; 448 and 429 s CPU), read in the new frame against those nulls:
strong turns +1.42 / +1.42 ps after the strong null (offset +1.42 ps,
half-width 0.00 ps; the earlier frame read +5.56 ps), weak turns -6.80 /
+3.43 ps about the weak null (offset -1.68 ps, half-width 5.11 ps; the
earlier frame -2.99 / +7.23 ps). The turn runs' pulsed periods put the
pulse centre 104.91 ps (strong) and 104.52 ps (weak) after the reference
edge, against 109.20 and 108.54 ps in adler.py's locked runs. Slow and
fast were not run; the committed characterisations keep the earlier
frame's turns until `make plant`. The strong band still has no width
(P8, the strobes as replicas of the pulse's NOR stage, stays open).
