# ampdet: the trip sat on the slow corner's code 6

The amplitude calibration keeps the largest tail code at which ampdet reads
amp_hi 0. With the divider at 50.5 / 29.5 um (rt = vdd - 0.63 Vbe) and the
level shift at 6.8 um, the trip lay at about 0.434 V a side at tt, 0.428 V
at slow and 0.440 V at fast: estimates from the comparator's input margin,
pks - rt, read over the 0.3 ns before the clock edge in the osc bench's
calibration decks of a trial cell (divider 48 / 32 um; schematic,
build/wip/ampdet/r1_*), with rt moved by the divider's change. At slow,
code 6 gives 0.427 V a side, within 1 mV of the trip: it read amp_hi 1 in
the make plant run of the committed cells, and the calibration ended at
code 5 with 0.398 V, under the 0.40 V floor. The trip also ran 13 mV
higher at fast (-40 C) than at slow (105 C).

Fix: the trip moved to 0.44 V a side, near the middle between the codes on
either side at each corner. The divider went to 52.2 / 27.8 um (the same
80 um, so its current stays): rt sits 0.6525 Vbe under vdd, not 0.63,
which lowers the trip and its CTAT part, (1 - 0.6525) Vbe. The level
shift went to 8.45 um: its 3 I_ptat drop (93 mV at fast, 135 mV at slow)
raises the trip, more at 105 C than at -40 C. The two were solved together
from the trial cell's margins. With the cell as committed, the calibration
decks (benches/osc/run.py's calibrate; schematic; build/wip/ampdet/r2_tt,
r2_slow, r2_fast) give, with the margin pks - rt in brackets:

| corner | code picked | swing a side | amp_hi below / above the trip | trip, interpolated |
|---|---|---|---|---|
| tt | 1 | 0.419 V | 0 at code 1 (-17.3 mV), 1 at code 2 (+18.4 mV) | 0.439 V |
| slow | 6 | 0.427 V | 0 at code 6 (-10.3 mV), 1 at code 7 (+14.3 mV) | 0.439 V |
| fast | 0 | 0.414 V | 0 at code 0 (-22.6 mV), 1 at code 1 (+17.2 mV) | 0.439 V |

Slow's top band run at code 6 (coarse 0, fine 0, to 2.2 ns; schematic;
build/wip/ampdet/r2_slow_top): largest Vce 1.4865 V (xtank.xcore.xq2),
against 1.4345 V at code 5, and largest LV-MOS terminal voltage 1.2449 V
(xloads.xqdiv.xm2, gate to bulk), against 1.2197 V.
The whole osc bench at slow with the committed cell (signoff sim, schematic,
build/wip/ampdet/osc_slow, 31.6 CPU minutes) calibrated to code 6, 0.4271
V a side; largest Vce 1.4865 V and LV-MOS 1.2449 V over every run, both in
the top band run; load shift 0.773 fine steps (0.809 at code 5), fine range
2.128 coarse steps (2.199 at code 5). tt and fast keep their codes, and
their calibration swings read as before to 0.1 mV; the rest of their osc
bench was not run again with this cell.
