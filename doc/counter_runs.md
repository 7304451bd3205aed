# Counter and divider: design runs of the committed cells

Design runs, outside CI, of div8buf, div8 (with cml_div2 and cml2cmos)
and tspc_cnt as committed in e18ea38 (the divider revision: a clock
driver inside div8, level shifts of 2.35 kohm bypassed by 600 fF into
every stage, clock pairs of 15 and 25 um, HV clear pull-downs, pass and
park pairs in div8buf, cml2cmos's wells on its source node). Every figure
is from schematic netlists; none is from a layout. Run folders are under
build/wip/counter/ (not committed); each was made with `signoff sim` on a
configuration copy that adds one bench a case (`python3
benches/counter/run.py -j 1 --only CASE`, `--stress CASE`, and
`python3 benches/div8/run.py`).

## Chained counter bench (benches/counter)

div8buf, div8 and tspc_cnt behind refdiv8 and winsync's re-timed window,
one window of 16 reference cycles, the first after the divider turns on.
CPU is ngspice's own for the deck.

| corner | case | count / expected | stage toggles (div8buf, d0, d1, d2, c3 ...) | ratio faults | CPU (s) | folder |
|---|---|---|---|---|---|---|
| slow | top1, 14.0 GHz | 280 / 280 | 280 280 140 70 35 17 8 4 2 1 | none | 1062 | slow_top1 |
| tt | r4, 13.0 GHz | 260 / 260 | 260 260 130 65 32 16 8 4 2 1 | none | 731 | tt_r4 |
| fast | top1, 14.0 GHz (stress deck) | 280 / 280 | 280 280 140 70 35 17 8 4 2 1 | none | 1381 | fast_stress |
| tt | r0, 12.8 GHz | 256 / 256 | 256 256 128 64 32 16 8 4 2 1 | none | 616 | tt_r0 |
| slow | r0, 12.8 GHz | 256 / 256 | 257 256 128 64 32 16 8 4 2 1 | none | 846 | slow_r0 |
| fast | r0, 12.8 GHz (stress deck) | 257 / 256 | 257 257 128 64 32 16 8 4 2 1 | none | 1193 | fast_stress_r0 |
| fast | r4, 13.0 GHz | 260 / 260 | 260 260 130 65 32 16 8 4 2 1 | none | 1245 | fast_r4 |

idle_undecided_bits read 0 in every run above. At fast, r0 read one
count over (within the row's +-1, not the 0 sought): the re-timed gate
was high for 15.981 reference cycles (255.7 oscillator cycles at its
half-supply crossings), div8buf passed 257 full cycles (past +-50 mV),
the first 216 ps after the gate rose and the last 236 ps after it fell,
and the first stage took all 257. At tt the same window passed 256 (311
and 279 ps); at slow 257 passed (429 and 472 ps) and the first stage
took 256, the count reading right. Which part sets the extra cycle at
fast (div8buf's opening and closing, the gate path's two-buffer hold
set for the earlier div8buf, or the stand-in's phase at the edges) was
not isolated; not mended. Not run on these cells: r1 to r3 and r5 to r7
at every corner, r4 at slow, top's second window at every corner.

## Currents (chained bench, tt unless said)

| block, state | tt | slow | fast | run |
|---|---|---|---|---|
| div8buf, gate shut | 1.215 mA | 0.950 mA | 1.299 mA | tt_r4, slow_top1, fast_stress |
| div8buf, gate open | 1.525 mA | 1.24 mA | - | div8 bench, build/wip/counter/d8_tt; slow: mc_slow sample 1 |
| div8, off | 1.973 mA | 1.673 mA | 2.018 mA | as gate shut |
| div8, counting | 10.72 mA | 8.23 mA | 11.75 mA | as gate shut |
| tspc_cnt and taps' logic on vdig, counting | 0.250 mA | 0.186 mA | 0.299 mA | as gate shut |

div8buf stays over its 1.0 mA budget (0.4 mA input stage, 0.8 mA gate
stage, 58 uA bias divider at tt). div8 off still draws the level shifts'
sinks, the taps and the idle pull-downs: the taps and pull-downs are not
yet switched off with div_en.

## First stage under mismatch (benches/div8)

div8buf into div8 and tspc_cnt behind a tank stand-in of 0.42 V a side
through 100 ohm, div8 on at 1 ns, clear to 2 ns, the gate open from 4.5 ns
for 28 cycles at 14.0 GHz through a kit buf_4. signoff's 20 mismatch
samples, fixed seeds 1 to 20 (`signoff sim ... div8 --samples 20`).

| corner | samples dividing (every stage, cleared, state = cycles mod 8) | full cycles in the window | gate shut / open (mA) | folder |
|---|---|---|---|---|
| tt | 20 of 20 | 27 | 1.173 to 1.248 / 1.467 to 1.564 | mc_tt |
| slow | 20 of 20 | 26 | 0.934 to 0.970 / 1.215 to 1.261 | mc_slow, mc_slow_rerun |

At slow div8buf's output opens and closes with runts of +2 to +13 mV
against +0.12 V a full cycle (its output sits 60 mV low while the gate is
open, the park pair taking part of the tail); the bench first counted
them as input cycles and read a stage fault on every sample. It now counts
a cycle once the output passes +-50 mV; samples 1 to 3 and 9 to 20 are
judged again from their records, samples 4 to 8 were run again
(mc_slow_rerun) because a variant of div8 with the inputs of its run gate
swapped sat in the tree while they started. signoff's own summary of
mc_slow mixes both judges (stage_faults 0..1).

## Terminal extremes at fast (stress deck, top1, fast_stress)

| device class | worst | where |
|---|---|---|
| LV MOS | 1.774 V | div8's run gate (kit nor2_1): its stack node kicked to -0.52 V as clear falls |
| LV MOS | 1.678 V | tspc_cnt's first latch, MP1 drain to gate (doc/failures/tspc-stack-node-kick.md) |
| HV MOS | 1.619 V | div8's clear pull-downs, drain to gate |
| npn13G2 Vce | 1.360 V | div8's taps' followers |

103 LV devices over 1.32 V in all. The stress deck of r0 at fast
(12.8 GHz, fast_stress_r0) gives the same extremes and the count by
block: 98 over 1.32 V, 68 in tspc_cnt's own devices (worst 1.678 V) and
4 in its output inverters (1.358 V), 2 in div8's run gate (1.774 V), 3 in
the pull's nor2 (1.374 V), 21 in the pull delay's kit buffers and its and2
(1.320 to 1.327 V); no CML device of div8, div8buf or cml2cmos over
1.32 V. A short deck at fast with the nor2's
inputs swapped (en_n on the rail-side PMOS; build/wip/counter/q/fast)
kept its stack node at -0.124 V (1.384 V across the PMOS), and counted
right; it is not committed (no chained run of it before the cells were
frozen for the corner characterisation).
