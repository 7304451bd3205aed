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
