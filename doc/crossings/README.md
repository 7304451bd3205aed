# Corners and crossings: every block

Each block's shortest bench run once at each crossing, outside CI
(schematic, every block as transistors; the tank stand-in where a block's
bench has one). The corners tt, slow and fast are sign-off's; the
crossings are:

| crossing | models | vdd, vdig | temperature |
|---|---|---|---|
| slow and cold | ss, res/cap/hbt wcs | 1.425 V, 1.14 V | -40 C |
| fast and hot at low supply | ff, res/cap/hbt bcs | 1.425 V, 1.14 V | 105 C |
| ss with fast passives | ss, hbt wcs, res and cap bcs | 1.425 V, 1.14 V | 105 C |
| ff with slow passives | ff, hbt bcs, res and cap wcs | 1.575 V, 1.26 V | -40 C |

The runs take headers of the kit's corner libraries in the form of
sign-off's corner headers (for the records of this session in
build/wip/crossings/headers, not committed; tank, inj, qdiv and lanebuf
wrote theirs in their own run folders). Each record says what was run, its figures beside
the corners where they were run, CPU time, and the terminal extremes where
the bench prints them.

| block (record) | slow and cold | fast and hot, low supply | ss, fast passives | ff, slow passives |
|---|---|---|---|---|
| tank (tank.md) | missed (calibrated swing 0.366 V a side at code 7, 0.40 to 0.45; load LV 1.420 V) | missed (load LV 1.390 V, over 1.32, cml2cmos and div8buf as at tt and fast; swing 0.431 V and Vce 1.226 V met) | not run | not run |
| pulsegen and injpair (inj.md) | met | met | missed (tau 35.57 ps, strong spacing 38.36 ps under T0/2) | missed (tau 53.72 ps, strong half-width 6.06 ps, weak 11.08 ps) |
| winsync with refdiv8 (winsync.md) | met | met | met | met |
| elflop on the tank (elflop.md) | met | missed (sign errors 2 strong, 1 weak) | missed (sign errors 1 strong, 1 weak) | missed (sign errors 2 strong, 3 weak) |
| div8 alone (div8.md) | missed (state 3 after 56 tank cycles, 0 expected; s2 rising 3 times for 7) | not run (operating point fails, as at tt and slow) | not run (operating point fails, as at tt and slow) | missed (state 5 after 55 tank cycles, 7 expected) |
| tspc_cnt (tspc_cnt.md) | met | met | met | met |
| counter, chained, case r0 (counter.md) | missed (133 for 256; LV 1.520 V) | met for the count (256 for 256); missed for LV (1.445 V) | missed (193 for 256; LV 1.441 V) | missed (239 for 256; LV 1.668 V) |
| qdiv on the corner's tank (qdiv.md) | met (ratio 2, quadrature error 0.374 deg; still divider stands still) | met (ratio 2, 0.067 deg; own frequency at I 16.10 GHz) | met (ratio 2, 0.110 deg; stands still) | met (ratio 2, 0.231 deg; own frequency at I 15.22 GHz) |
| lanebuf on the corner's tank (lanebuf.md) | met (duty at the differential crossing, worse side, 49.998 %; swing 0.242 V a side) | met (49.997 %) | met (49.999 %) | met (49.999 %) |

The records were made on the cells installed when each was run: the
tank's on those of 17:50 UTC (tank.md), pulsegen and injpair's on those of
about 22:30 (inj.md, runs of 22:31 to 22:36), qdiv's and lanebuf's on qdiv
of commit 1eeff44 and lanebuf of ae6e130 (runs of 12:20 to 12:36 UTC on
the 21st, through the qdiv and lane benches' own functions), the rest
from 03:00 to 04:45 UTC on the schematics as last changed at 23:50.
Not run: the tank at the two passive-against-transistor crossings; div8
alone where its operating point fails; the counter's other eight decks at
every crossing.

Met and missed are against the specification's limits and the project's
rows that the bench's figures feed (each record names them); a figure with
no limit (self-oscillation, lane swing, margins) is given but not judged.
elflop also misses at the slow corner with the present cells (elflop.md),
so that miss is not the crossings' alone. lanebuf's duty is judged at each
lane's differential crossing; its single-ended duty, 51.0 to 51.7 % at
every case, is printed for information and judged by no row.

Open items from these runs stand in signoff/pending: swing_crossing
(tank), pulsegen_tau_crossings (pulsegen), elflop_crossing, div8_crossing
and counter_crossing; the LV extremes of the
counter chain stand under counter_overstress and those on the tank's loads
under nevquad:spec:lv_oxide_osc.
