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

Not mended in this revision. The first stage needs its own sizes (more
tail current into a smaller load, for the same swing at twice the
bandwidth) or a faster clock drive from div8buf, then a rerun at slow at
14.05 GHz and at the slow crossing (ss, -40 C); a smaller level shift
raises the common source, to be weighed against the clock gates' 1.32 V
limit at fast.
