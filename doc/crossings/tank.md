# Tank at the corners and crossings: calibration, Vce, LV oxide

What was run: the oscillator bench's shortest set, outside CI, through the
bench's own functions (benches/osc/run.py: `calibrate` and `step_point`) from
a design script: the logic's amplitude calibration (three runs, trial bits
from the MSB, ampdet's transistor decision read after one clk_lg edge), then
one 3.6 ns run at the calibrated code at the start codes (coarse 32, fine
64), lock loading, with every tank load of benches/lib/tank_loads.spice,
recording every device's terminal voltages from 0.35 ns on. Schematic
level, every block as transistors. Cells as installed at 17:50 UTC (tail
DAC base 64 half units, coarse unit 2.1 um MIM, fine unit w = 0.23 um);
the osc_core gate hold capacitors raised at 17:58 are not in the slow and
fast runs. Run folders: build/wip/tank/runs/<corner> (not committed).

| corner | process, supply, temp, passives | code | swing a side (V) | f (GHz) | Vce max (V) | tank LV max (V) | load LV max (V) | CPU (min) |
|---|---|---|---|---|---|---|---|---|
| tt | tt, 1.5, 27 C | 2 | 0.4528 | 12.828 | 1.343 | 1.251 | 1.491 | 6.2 |
| slow | ss, 1.425, 105 C, res/cap/hbt wcs | 7 | 0.4459 | 12.326 | 1.364 | 1.213 | 1.398 | 5.7 |
| fast | ff, 1.575, -40 C, res/cap/hbt bcs | 1 | 0.4477 | 13.368 | 1.361 | 1.329 | 1.574 | 7.2 |
| ss cold | ss, 1.425, -40 C, wcs | 7 | 0.3657 | 12.397 | 1.358 | 1.229 | 1.420 | 6.5 |
| ff hot | ff, 1.425, 105 C, bcs | 0 | 0.4307 | 13.270 | 1.226 | 1.197 | 1.390 | 7.7 |

Calibration trials (code, amp_hi, swing a side):
- tt: 4 high 0.531, 2 low 0.453, 3 high 0.494: code 2.
- slow: 4 low 0.361, 6 low 0.418, 7 low 0.446: code 7.
- fast: 4 high 0.574, 2 high 0.492, 1 low 0.448: code 1.
- ss cold: 4 low 0.288, 6 low 0.339, 7 low 0.366: code 7.
- ff hot: 4 high 0.580, 2 high 0.513, 1 high 0.474, then code 0: 0.431.

ampdet alone (sine of 0.42 to 0.47 V a side on tp/tn, 10 mV steps, one
decision after 3.3 ns; build/wip/tank/amp): trips between 0.44 and 0.45 V at
tt, slow, fast and ff 105 C 1.425 V, with (pks - rt) crossing zero at
0.4454, 0.4459, 0.4459 and 0.4444 V.

## Threshold moved after these runs

The tank's trough runs deeper than its peak (tt, code 2: peak 0.432 V above
vdd, trough 0.511 V below), and ampdet reads the peak, so a trip of 0.445 V
on the peak let the half peak-to-peak swing reach 0.453 V at tt. At 18:17
ampdet's level shift went from 9.2 to 6.8 um (sine runs: trip 0.413 V at tt,
0.419 V at fast). Rerun at tt only (build/wip/tank/runs/tt3): trials 4 high
0.531, 2 high 0.453, 1 low 0.413: code 1, 0.4127 V a side. Its lock-loading run: 0.4124 V a side at
12.818 GHz, Vce 1.322 V, tank LV 1.252 V, load LV 1.491 V (cml2cmos), 4.9 CPU
minutes. From the peaks
measured per code above, slow should end on code 6 (0.418 V), fast on code 0
(about 0.405 V, a code not run there) and ff hot on code 0 (0.431 V); not
rerun.

## What fails and what was done

- ss cold: the calibration runs out of code. At ss, -40 C and 1.425 V the
  bias gives 75 uA a tail unit against 118 at tt (bias run
  build/wip/tank/bias), so code 7 gives 0.366 V a side, under 0.40. Not
  mended: the DAC's 8 codes already span tt to slow; a bias whose unit
  current spreads less, or a larger top code with the same steps, is the fix.
  Listed in signoff/pending (swing_crossing).
- fast: osc_core's base switch gate (en_b) was kicked 70 mV above vdig by
  the tail's swing: 1.329 V across the switch's gate and body. Its hold
  capacitor went from 30 to 100 fF after the run; not rerun.
- LV figures above 1.32 V belong to cml2cmos (xm4, drain to body) and
  div8buf (xm3) on the tank's loads, owned by other blocks; listed as
  nevquad:spec:lv_oxide_osc.
- Vce stays under 1.5 V at all four with the calibrated code (at the start
  codes; the top band, where the swing is larger, read 1.465 V at tt).
- The coarse bank's switch nodes of an on unit stay above vss (0.07 to
  0.15 V at tt); the lowest node in every run is a kit driver output at
  -10 to -12 mV.

## Fine bank at slow and fast (same cells, build/wip/tank/runs/*_fine)

Band edges of three neighbouring bands at the calibrated code, and the first
fine step with a reference run taken off (the frequency creeps by up to
7 MHz over a run's first nanoseconds):

| corner | band | fine range (MHz) | coarse steps beside it (MHz) | range in steps (larger, mean) | step 0 to 1 (MHz) |
|---|---|---|---|---|---|
| slow | 16 | 88.16 | 47.58, 40.42 | 1.85, 2.00 | -0.686 |
| fast | 41 | 104.8 | 33.61, 34.54 | 3.03, 3.08 | -0.891 |

Slow misses the 2-step fine range (signoff/pending: fine_range): the fine
unit follows the LV oxide and the coarse step the MIM.

Not run: the passives-against-transistors crossings (ss at 1.425 V, 105 C
with res and cap bcs; ff at 1.575 V, -40 C with res and cap wcs), for want
of time; the fine step and the band sweep at the crossings; the whole band
sweep of 64 codes at any corner (the design runs swept 10 codes about
12.8 GHz and the two range ends).

## Vce and LV over every run of the bench

The osc bench records every device's terminals in each of its runs: the
128 band-edge runs (from 0.35 ns on; the top band, coarse 0 at fine 0, runs
as long as the fine-code runs), the six static fine-code runs and the
search-loading run, and takes vce_max_v and lv_max_v over all of them.
Design runs of the bench at a6859a4 (schematic; div8buf and cml2cmos as
committed in e18ea38; qdiv as before 8d4c0bd at tt, as 8d4c0bd at slow and
as 1eeff44 at fast; build/wip/osc/new_tt, new_slow, new_fast):

| corner | amp code | Vce max (V) | where | LV max (V) | where | lowest node (V) |
|---|---|---|---|---|---|---|
| tt | 1 | 1.4155 | injpair xq1, top band | 1.2629 | osc_core xmsb, gate to body | -0.0304 (osc_core a2_b) |
| slow | 5 | 1.4332 | osc_core xq2, top band | 1.2196 | qdiv xm2, gate to body | -0.0168 (coarse driver s5) |
| fast | 0 | 1.4137 | injpair xq1, top band | 1.3276 | osc_core xmsb, gate to body | -0.0324 (osc_core a2_b) |

The search and lock runs alone had read 1.322 V at tt; the top band's swing
is 0.529, 0.538 and 0.502 V a side at tt, slow and fast against 0.413, 0.438
and 0.379 V at the band holding 12.8 GHz. At fast the LV figure misses 1.32 V
by 7.6 mV in osc_core's own switches (nevquad:spec:lv_oxide_osc).
