# counter: the first divider stage does not divide at slow

The chained counter bench at slow (ss, res/cap/hbt wcs, 1.425 V, vdig
1.14 V, 105 C; schematic), 14.0 GHz, two windows of 16 reference cycles,
read 187 for 280 in both windows (build/wip/counter/slow_top, deck top).
div8buf passed 281 edges, but div8's first stage toggled only 187 and 189
times: its differential output swung about 0.25 V peak to peak instead of
0.8 V, and repeated every third input cycle. The latches of cml_div2 (1 mA
into 400 ohm, clock pair 10 and 30 um) cannot regenerate in the 36 ps of a
half cycle at slow; div8buf's output at that corner reached only +0.21 and
-0.26 V. The bench's ratio check named the stage (d0 against div8buf).

The same corner at 13.0 GHz read 174 for 260 (build/wip/counter/slow_r4):
the first stage toggled 178 times for 261 edges, so the fault is not only at
the top of the band. An operating point of one stage at slow
(build/wip/counter/op_slow) shows why: the clock pair's common source sits
at 0.14 V (0.12 V in the stage as it was before the enable switch), so the
tail units run in triode and each latch gets about 0.45 mA, not 1 mA; the
level shift of 0.43 V puts the clock gates too low for the pair's Vgs at ss
and 105 C. The enable switch costs 4 % of the stage's current there.

Second look (short decks of div8buf into div8, 3 to 6 ns, schematic,
build/wip/divchain/q): the level shift drops 0.55 to 0.58 V, not 0.43 V,
so the clock gates average 0.66 V at slow and at tt alike, and the common
source sits at 0.13 V at tt as well (runs s0, t0); the coupling capacitors
pass only part of div8buf's swing (the cell's own estimate: 0.6). With
half the level shift the common source rose to 0.28 V at slow, and the
stage still toggled 20 times for 28 (run s4). Driven by an ideal clock of
0.2 V a side at 1.05 V common mode (a design-run stand-in, not part of the
IP), the same stage toggled 27 times for 56 input crossings at slow and
14.05 GHz (run s9): it needs about 0.8 V peak to peak at its gates there,
and div8buf gave 0.48 V before the capacitive divider.

Attempt: a clock driver in div8 (an HBT pair of Nx = 2 at 2.4 mA into 180
ohm, on only with en) puts the first stage's clock gates at 0.91 V common
mode with no coupling capacitor, the later stages keep a level shift of
2.15 kohm, and div8buf's gate stage only drives the driver's bases. The
short decks flipped between dividing and missing cycles for small changes:
a 30 mV offset on one latch node (runs b7, b8), the width of div8buf's pass
switch (8 um divided, 32 um did not: runs v5, v1). In the chained bench at
slow, with the clear of div8-clear-oxide and an 8 um pass switch
(build/wip/divchain/slow_top1d, slow_r4d), the first stage divides through
the window but loses its first input cycles as the window opens, and the
counter's first TSPC stage lost edges of s2: 268 for 280 at 14.0 GHz (the
first stage toggled 276 times for 280 edges) and 250 for 260 at 13.0 GHz
(258 for 260). The committed cells read 187 for 280 (deck top) and 174 for
260 (deck r4). At tt the chained bench's operating point did not converge
with this revision (build/wip/divchain/tt_r4d: time step too small at
div8buf's input transistor; node sets on div8buf's bias did not help). The
At fast and 14.0 GHz it read 279 for 280 (build/wip/divchain/fast_top1d:
the first stage lost one cycle as the window opened), where the committed
cells count exactly. The attempt is not switched in.

Not mended in this revision. Left: the first cycles of the window at slow
(not yet measured whether div8buf's output or the driver's grows too
slowly there), the first TSPC stage at slow, the operating point at tt,
then the whole bench (r0 to r7 and top) at slow, tt and fast.

## Third look: the revision counts exactly in the runs made of it

Design runs of the revision in build/wip/divchain/cells (schematic; the
chained bench through `signoff sim` on a copy of the tree whose cells are
the revision's, as the earlier runs were made; folders under
build/wip/divchain/).

Operating point. The bench's operating point failed at tt (tt_r4d, and
again tt_r4f) on "time step too small" at div8buf's input HBT. The cause
lies in div8 while it is off: with its enable switches open, the CML
stages' tails and the clock driver's emitter node float, the first
Newton step of the operating point gives NaN in an HBT's self-heating,
and only gmin stepping or source stepping gets out of it, by chance of
corner, phase and small changes (one stage alone converges directly with
en high and needs gmin stepping with en low; design runs
build/wip/divchain/w/nan*.cir). The bench refuses any "failed" line. Fix:
a 31 kohm DC path on the clock driver's emitter node, and starting
guesses (.nodeset lines inside div8 and div8buf) for the off state. The
operating point then converged at all 27 corner and case pairs (r0 to r7
and top at slow, tt and fast; operating points only, w/ops_tree5_*). Each
later change of div8 moved the lottery again (the level shift at tt r4:
w/ops_tree6_tt_r4; the 2.4 kohm shifts at tt r4: tt_r4r6), until the
kit cells' outputs in div8 got starting guesses too; the final revision
then converged with no failed line at every case at slow, tt and fast
(w/ops_tree_r7_*, and the chained runs tt_r4r7, slow_r4r7).

First TSPC stage. At slow s2 was a 0.1 to 0.9 V triangle: the tap's kit
inv_1 drove tspc_cnt's clock, a wire and a buffer. A kit buf_4 behind the
tap: the counter's first stage then toggled 34 times for 69 edges of d2
(slow_top1f: 279 for 280, the stage before lost one cycle).

Window opening. div8buf's gate edge kicked its park gate (vpark) 50 mV up
for ten cycles, and the park pair took part of the tail while the gate was
open; a MIM of 150 fF on vpark holds it. A wider pass switch (16 um) made
div8buf's output symmetric but the first stage then missed cycles in
steady state at slow (short decks w/wv1_slow to wv3_slow). With the clock
pair at 10 and 30 um the first stage still missed the first input cycle as
the window opened at slow (slow_top1f, slow_top1g: 279 for 280, toggles
280 and 279); more tail current in every stage did not help (w/wc1_slow).
Clock pairs of 15 and 25 um toggled on the second input edge instead of
the third in a short deck (w/wp15n_slow), and the chained bench then read
280 for 280 at slow (slow_top1h).

Idle oxide. With the clock driver DC-coupled, its loads sit at vdd while
div8 is off, and the first stage's clock gates with them: 1.573 V gate to
body at fast (operating point, w/ops_tree5_fast_r5). Fix: no common load,
and the first stage takes its clock through the same level shift as the
later stages (2.15 kohm into one unit, bypassed by a 600 fF MIM): 1.30 V
at fast (w/ops_tree6_fast_top); a 14 um square MIM lost input cycles at
slow.

Kit cells. In a stress deck at fast (the bench's deck with every node
written, 14.0 GHz, one window; w/st_fast_S3a) the buffers of div8's pull
delay, with no wire on their outputs, put a Miller kick 0.1 V over vdig:
1.365 V across 34 kit devices; the first stage's gates reached 1.321 V and
the later stages' 1.332 V as the divider turned off. Estimated wire of 5 fF
on each logic node and level shifts of 2.4 kohm: 1.334 V, 20 kit devices
of the pull delay over 1.32 V, no CML device over it, npn13G2 Vce at most
1.388 V (w/st_fast_r6). Not mended: the kit cells' kick.

Runs of the chained bench (schematic, one window of 16 reference cycles
unless said; counts against the expected count):

| corner | deck | revision | count | CPU | folder |
|---|---|---|---|---|---|
| slow | top1, 14.0 GHz | kc 95 ohm, s2 buffer, vpark MIM | 279 / 280 | 843 s | slow_top1f |
| slow | top1 | level shift to stage 0, clock pair 10/30 um | 279 / 280 | 796 s | slow_top1g |
| slow | top1 | clock pair 15/25 um | 280 / 280 | 899 s | slow_top1h |
| slow | top1 | and wire on logic, shifts 2.4 kohm | 280 / 280 | 801 s | slow_top1r6 |
| tt | r4, 13.0 GHz | level shift to stage 0, 10/30 um | 260 / 260 | 567 s | tt_r4g |
| tt | top, two windows | level shift to stage 0, 10/30 um | 280, 280 | 966 s | tt_topg |
| tt | r4 | final (with the logic nodesets) | 260 / 260 | 602 s | tt_r4r7 |
| slow | r4, 13.0 GHz | final | 260 / 260 | 921 s | slow_r4r7 |
| tt | top, two windows | final | 280, 280 | 1377 s | tt_topr7 |
| fast | top1 (stress deck) | level shift to stage 0, 10/30 um | 280 / 280 | 1094 s | fast_stress1g |
| fast | top1 | clock pair 15/25 um | 280 / 280 | 1209 s | fast_top1h |
| fast | top1 (stress deck) | and wire on logic, shifts 2.4 kohm | 280 / 280 | 1121 s | w/st_fast_r6 |

Left: the residue decks other than r4 at slow, tt and fast, r4 at fast,
and top's second window at slow and fast, with the final revision; the
kit cells' kick at fast; div8buf over its budget (1.19 mA at tt parked).

## Fourth look: the revision rebuilt as the cells

The revision's folder was lost with its machine; it was rebuilt from the
notes above as cells/div8.spice, cml_div2.sch, div8buf.sch and
cml2cmos.sch (sizes as listed there: a clock driver of Nx = 2 at 24 units
into 180 ohm with a 31 kohm path on its emitter node, level shifts of 2.35
kohm into one unit bypassed by 600 fF, clock pairs of 15 and 25 um in
every stage, HV clear pull-downs of 4 um on mp, a buf_4 behind s2, 5 fF on
each logic node, starting guesses for the off state in div8).

A short deck of div8buf into div8 (design run build/wip/counter/q,
14.0 GHz, 28 cycles, schematic) came back set after the clear: stage 1 at
tt, stages 0 and 2 at slow. run (en and not clr, from a kit nor2_1) drives
the six enable switches, 120 um of gate, and took 2 ns to rise at tt, so
the tails returned after the pull had already let mp go. Fix: a buf_4
behind the nor2_1; the stages then came back cleared at tt, slow and fast
and the state read 27, 27 and 28 cycles mod 8 there.
