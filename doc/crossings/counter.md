# Counter at the crossings

Part of the corner and crossing record; the bench is benches/counter (the
chained div8buf, div8 and tspc_cnt behind refdiv8 and winsync, schematic).

## Runs at the crossings

One deck a crossing, the shortest: case r0 (one window of 16 reference
cycles at 12.8 GHz, residue 0, the first window after the divider turns
on), run outside CI through the bench's own functions (deck_text with
stress = 1, simulate, measure_case, summarise, report of
benches/counter/count.py, and stress.report for the terminal extremes) from
a design script (build/wip/crossings/counter_x.py), with SIGNOFF_HEADER a
header of the kit's corner libraries for the crossing, SIGNOFF_VDD,
SIGNOFF_VDIG, SIGNOFF_TEMP and SIGNOFF_PROCESS set (20 time steps a cycle
off tt, as the bench takes them). Cells as installed at 04:05 UTC
(div8buf after its revision of 21:41; the divider revision in
build/wip/divchain/cells is not switched in). Run folders (not committed):
build/wip/crossings/counter/<case>/r0.

| crossing | models | supplies, temperature | count for 256 | stage toggles (div8buf, d0, d1, d2, c3 ...) | ratio faults | LV max (V), devices over 1.32 V | Vce max (V) | CPU (s) | state |
|---|---|---|---|---|---|---|---|---|---|
| slow and cold | ss, res/cap/hbt wcs | 1.425 V, vdig 1.14 V, -40 C | 133 (error -123) | 257 151 66 33 16 8 4 2 1 | d0, d1 | 1.520 (tspc_cnt pmos, drain to gate), 45 | 1.213 | 863 | missed |
| fast and hot at low supply | ff, res/cap/hbt bcs | 1.425 V, vdig 1.14 V, 105 C | 256 (error 0) | 256 256 128 64 32 16 8 4 2 1 | none | 1.445 (cml_div2's clear device, drain to gate), 12 | 1.129 | 697 | met (count); LV over 1.32 V |
| ss with fast passives | ss, hbt wcs, res and cap bcs | 1.425 V, vdig 1.14 V, 105 C | 193 (error -63) | 256 207 100 52 24 12 6 3 1 | d0, d1, d2, c3 | 1.441 (cml_div2's clear device), 21 | 1.080 | 665 | missed |
| ff with slow passives | ff, hbt bcs, res and cap wcs | 1.575 V, vdig 1.26 V, -40 C | 239 (error -17) | 256 247 119 59 29 14 7 3 1 | d0, d1 | 1.668 (tspc_cnt pmos, drain to gate), 77 | 1.280 | 875 | missed |
| tt, for comparison | tt | 1.5 V, vdig 1.2 V, 27 C | 256 (error 0) | 257 256 128 64 32 16 8 4 2 1 | none | 1.526 (cml_div2's clear device, drain to gate), 58 | 1.248 | 602 | met (count); LV over 1.32 V |

The tt row is the same deck at tt in this session (10 time steps a
cycle, as the bench takes tt), for comparison; the other corners were not
rerun on these cells (the design runs of 18:05 on the cells before
div8buf's revision read 174 for 260 at slow, case r4, and 0 error at fast,
case top1; signoff/pending: counter_slow).

The first stage misses input cycles at three of the four crossings
(151, 207 and 247 toggles of d0 for 256 or 257 of div8buf's), so the
count falls short; at ss with fast passives the ratio check fails at d1,
d2 and c3 as well. It is the fault found at slow (signoff/pending:
counter_slow: div8's first stage behind a level shift and a capacitive
divider, its tails in triode), here at ss at -40 C and with fast passives,
and at ff with slow passives too. Listed in signoff/pending
(counter_crossing). The CPU column is ngspice's own, the deck's.

The LV extremes are the ones of counter_overstress (tspc_cnt's floating
stack nodes kicked past the rails, cml_div2's clear devices while clr is
low): 1.668 V at ff with slow passives (fast found 1.67 V, 14.0 GHz), and
still 1.520 V at ss cold with vdig at 1.14 V. No HBT reaches 1.5 V.
There are no HV devices in the chain as installed.

The bench takes the crossings as they are: `signoff sim` with a
configuration whose corner sets the models, vdd, vdig and temperature
runs every case. What was not run at the crossings: the other eight decks
(r1 to r7 and top, two windows at 14.0 GHz), at each crossing.

## Cells of e18ea38

The runs above are of the cells before the divider revision of e18ea38.
The chained bench has not been run at the crossings on the revised cells;
the div8 bench divides at all four on them (div8.md), and the chained
runs at slow, tt and fast are in doc/counter_runs.md.
