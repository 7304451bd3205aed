# nevquad datasheet

## 1. Description

nevquad gives four 6.4 GHz clock phases (0, 90, 180 and 270 degrees) for the
write path of a DRAM interface on IHP SG13G2. It multiplies an 800 MHz
reference by 16 in a sub-harmonically injection-locked LC oscillator at
12.8 GHz and divides by two in a CML master-slave divider. The oscillator's
free-running frequency is set by a frequency-locked band search with
injection off and then held at the injection null by a bang-bang loop on the
fine bank, which keeps the residual detuning, and so the reference spur and
the static phase offset, small over drift.

Every figure in this datasheet names the run that made it and whether it is
from the schematic or the model. No block is drawn yet, so no figure is from
an extracted layout.

## 2. Operating conditions

The IP is specified over the conditions in the following table.

| quantity | min | typ | max |
|---|---|---|---|
| vdd (oscillator, CML, pulse generator) | 1.425 V | 1.5 V | 1.575 V |
| vdig (logic, counter, CMOS dividers, bank drivers) | 1.14 V | 1.2 V | 1.26 V |
| junction temperature | -40 C | 27 C | 105 C |
| reference frequency | 780 MHz | 800 MHz | 820 MHz |
| reference phase noise | | -140 dBc/Hz at 10 kHz, -155 dBc/Hz floor | |
| lane load, each side | | 50 fF | |

## 3. Ports

The analog top `nevquad` (cells/nevquad.spice) has the ports in the
following table. The logic's own ports and registers are in
`doc/registers.md`.

| port | direction | level | function |
|---|---|---|---|
| ref | in | vdig CMOS | 800 MHz reference |
| en | in | vdig CMOS | bias, oscillator and injection pair on |
| rst_n | in | vdig CMOS | reset of the reference divider |
| inj_en | in | vdig CMOS | injection pulses on (strobes keep running when low) |
| inj_weak | in | vdig CMOS | weak injection and the locked-mode strobe spacing; low is strong |
| wsel0, wsel1 | in | vdig CMOS | weak fraction of injpair's tail (register field weak_sel) |
| amp0 to amp2 | in | vdig CMOS | tail DAC of osc_core and injpair; a higher code gives more current |
| amp_hi | out | vdig CMOS | ampdet: tank peak above its threshold, evaluated on clk_lg |
| c0 to c5 | in | vdig CMOS | coarse code, c0 the LSB; a set bit adds capacitance |
| f0 to f127 | in | vdig CMOS | fine code, thermometer; code k sets f0 to f(k-1) |
| gate_d | in | vdig CMOS | count window from the logic, re-timed inside |
| clr | in | vdig CMOS | clears the divide-by-8 and the TSPC counter |
| div_en | in | vdig CMOS | biases div8 from the clear to the read-out only |
| clk_lg | out | vdig CMOS | 100 MHz logic clock (reference / 8) |
| early, late | out | vdig CMOS | early/late decisions, re-timed on the reference |
| ref_ok | out | vdig CMOS | low when the reference has stopped for about 50 ns |
| count0 to count12 | out | vdig CMOS | oscillator cycles in the last window |
| ck0, ck180 | out | CML, differential pair | lane I: the 0 and 180 degree phases |
| ck90, ck270 | out | CML, differential pair | lane Q: the 90 and 270 degree phases |
| vdd, vdig, vss | supply | | |

Each lane is a differential pair for a differential receiver, which
switches where the pair crosses; each side drives 50 fF. Its duty and the
quadrature error are defined under Output clocks in section 5.

## 4. Blocks

The blocks and their first-cut sizes are listed in the following table.
Each block's schematic carries the reasons for its sizes beside the devices.

| block | circuit | current |
|---|---|---|
| bias | self-biased core with kit rppd and start-up; one w=2u l=0.5u unit sinks 100 uA | 0.5 mA |
| coil | pi model, 0.25 nH a side, Q = 10 at 12.8 GHz (no kit inductor model) | |
| osc_core | cross-coupled npn13G2, bases AC-coupled and biased below vdd; base switch gate held by a 400 fF MIM from a kit buf_4 (doc/failures/osc-core-enable-overshoot.md); tail from a 3-bit DAC (32 + 3 code units of 100 uA) | 4.1 mA at the calibrated code |
| ampdet | HBT emitter followers into a 100 fF peak hold, StrongARM comparator on clk_lg; trip about 0.44 V a side (divider 52.2 / 27.8 um off a diode, level shift 8.45 um; doc/failures/ampdet-trip-slow.md) | 0.2 mA |
| bank_coarse | 6 binary units of two 2.07 um MIM behind LV NMOS switches, HV pull-ups, switch nodes held at 0.07 vdd; about 39 MHz a step at tt | |
| bank_fine | 128 unary switched MOS-capacitor units behind 135 fF series couplers; 0.69 to 0.89 MHz a step | |
| pulsegen | CMOS-to-CML input (HV), two equal CML delay cells with HV trims held near threshold on a 0.37 vdd divider, single-level NOR, strobe gates copying the NOR's edges against their own reference; weak input widens the strobe spacing | 4.63 mA |
| injpair | two npn13G2 Nx=1 slices on the tank: A injects in both strengths with 2/D of the tail (D = 8, 9, 11, 12 by wsel), B takes the rest and injects strong, weak its tail is steered into a dummy pair with both collectors on tn, so the tank carries the same devices at the same currents in both strengths (doc/failures/injpair-strength-step.md); Nx=2 C_bc neutralisers cross-connected; total tail mirrored 0.85:1 from the same DAC as osc_core's half | 2.2 mA at amp code 4, both strengths |
| qdiv | CML master-slave divide-by-two; data and hold pairs with each HBT two npn13G2 Nx=1 instances; rppd loads of 106 ohm, 4 by 1.365 um; AC-coupled LV MOS clock pair; tail of 30 units of 100 uA a latch | 5.33 mA at tt, 4.26 slow, 5.83 fast (qdiv bench, schematic) |
| lanebuf | CML buffer: npn13G2 Nx=2 pair, 130 ohm rppd loads, tail of 27 units of 100 uA, into 50 fF kit MIM a side | 2.62 mA each at tt, 2.26 slow, 2.51 fast (lane bench, schematic) |
| elflop | CML flops: at each strobe one flop samples the qdiv phase that turns there and one the steady phase; a CML XNOR removes the divider state (early = Q xnor I at the leading strobe, late = I xnor Q at the trailing one) | 3.2 mA |
| div8buf, div8 | always-biased input buffer, gate stage of 6 units steered between a pass and a park pair with a 3.6 fF neutralizer on the input stage's output (doc/failures/load-shift-third-look.md), three clearable CML stages behind series enable switches | 1.7 mA, 6.1 mA enabled |
| cml2cmos | CML to vdig CMOS | 0.3 mA each |
| tspc_cnt | 10-bit TSPC ripple counter, first stage on the falling edge of div8's bit 2 | |
| refdiv8, winsync | kit flip-flops: reference divide-by-8, re-timing at state 4 | |
| refmon | retriggerable missing-pulse detector, rppd and MIM, about 50 ns | |

## 5. Performance

The figures of the last sign-off run are in the README's results table,
taken from `signoff run`'s specification table. The design runs behind the
blocks are in the following table; they were made outside sign-off on the
committed cells, at the typical corner unless stated.

| figure | value | run |
|---|---|---|
| tuning range, tt / slow / fast | 11.76 to 14.19 / 11.26 to 13.66 / 12.33 to 14.70 GHz | schematic, osc bench (CI run of 065799e; make plant ran the same decks) |
| least coarse band overlap, tt / slow / fast | 128.9 / 87.0 / 178.1 % | schematic, same run |
| largest fine step, tt / slow / fast | 0.840 / 0.717 / 0.870 MHz (static runs at code and code + 1) | schematic, same run |
| fine range in coarse steps, tt / slow / fast | 2.28 / 2.07 / 3.18 | schematic, same run |
| calibrated amp code and swing a side, tt / slow / fast | 1, 0.409 V / 6, 0.417 V / 0, 0.406 V (ampdet's trip about 0.44 V a side) | schematic, same run, calibrated by ampdet |
| largest HBT Vce, every osc run, top band included, tt / slow / fast | 1.430 / 1.471 / 1.430 V | schematic, same run |
| largest LV MOS terminal voltage, every osc run, tt / slow / fast | 1.230 / 1.233 / 1.292 V | schematic, same run |
| load shift, div8buf's gate open against shut, tt / slow / fast | 0.153 / 0.281 / 0.048 fine steps | schematic, same run |
| f_L by Adler's relation, strong, tt / slow / fast | 16.526 / 8.779 / 23.786 MHz (the locked part of injpair's current at f0, fitted over a span of phase); the whole pull's slope at the lock point, the 2 f0 mixing part included, 22.5 / 13.7 / 28.4 MHz a radian | schematic, adler.py in the make plant run of f90c7be, committed in tests/cases/plant |
| weak f_L at the table's weak_sel, tt / slow / fast | 2.897 / 2.819 / 2.878 MHz at weak_sel 3 / 0 / 3 (codes 1 / 6 / 0) | schematic, same run |
| weak step and null gap, tt / slow / fast | the tank free-running under weak less under strong at the same code +0.146 / +0.714 / -0.161 MHz; the weak null 4.15 / 2.58 / 2.93 ps before the strong against the reference edge | schematic, adler.py's admittance fits in the make plant run of f90c7be |
| hand-over deck, tt / slow / fast | weak detuning at the code strong acquisition leaves over f_L,w: 0.692 / 0.914 (over the 0.8 margin; pending) / 0.737; under 1 at every corner, so weak injection holds the code | schematic, inj bench's hand-over deck, 32 strong pulses then 30 weak (CI run of 065799e) |
| elflop's turns against each strength's null, against the reference edge, tt / slow / fast | strong: early / late turns -0.80 / -2.25, -1.66 / +1.13, +1.28 / +0.19 ps, centres -1.52 / -0.26 / +0.74 ps; weak: -3.19 / +1.12, -5.14 / +3.42, -2.09 / +3.16 ps, centres -1.04 / -0.86 / +0.53 ps (P8; at tt and fast the strong turns cross, the early turn after the late) | schematic, turn runs in the make plant run of f90c7be |
| strong step settling, tt / slow / fast | 8.184 / 13.316 / 6.696 ns on transistors (40 cycles after a 10 ps step) against the model's recursion on adler.py's whole pull (locked and mixing parts): 10.69 / 1.07 / 17.17 % | schematic step run and model, CI run of 065799e |
| settling run, tt / slow / fast | locked at every corner (lock at 1079 / 1089 / 1069 ns); residual detuning 0.628 / 0.059 / 0.027 MHz | behavioural blocks fitted at the corner with each strength's measured f_L, free-running frequency, null and turns, RTL in d_cosim (loop bench, CI run of 065799e) |
| transistor loop, tt / slow / fast | 16 cycles in every reference period in both decks at every corner; sign errors 0 / 0 / 0 against the run's own lock point (the step fit with the characterisation's settling constant held) | schematic, every analog block as transistors, RTL in d_cosim (loop bench, CI run of 065799e) |
| power, weak locked, tt | 46.48 mW of both supplies with the logic's estimate (Yosys cell counts at 100 MHz) and a 0.15 mW monitor idle budget (slow 39.94, fast 48.96 mW); injpair keeps its whole tail in weak mode | schematic, weak locked deck of the loop bench (CI run of 065799e) |
| counter, tt / slow / fast | count_error 0 / 1 / 1 | schematic, the model bench's counter decks (CI run of 065799e) |
| div8 and div8buf currents, tt | div8 10.72 mA counting, 1.97 mA off (chained counter bench, earlier div8buf); div8buf 1.087 mA gate shut, 1.338 mA open (0.867 / 1.125 at slow, 1.125 / 1.333 at fast; over its 1.0 mA budget at tt and fast) | schematic, div8 bench design runs of div8buf 93c6bd9 |
| lock time from power-up, worst over 12.48 to 13.12 GHz, tt / slow / fast | no figure at tt (22 of 195 runs do not lock within 8 us; pending) / 3.259 / 3.139 us, count errors -1, 0, +1 | model: the RTL in cocotb on the plant with each strength's f_L, free-running frequency, null and turns measured on transistors (model bench, CI run of 065799e) |
| integrated jitter 10 kHz to 100 MHz, tt | 0.225 ps rms; not counted: the locked-mode tracking wander, the bank control lines, the supplies | estimate from device noise: ISF of charge kicks, .noise at frozen bias points, the slow sources' flicker by their pushing (model bench, CI run of 065799e) |
| pulse width tau, tt / slow / fast | 42.37 / 42.16 / 43.88 ps | schematic, benches/inj/pulsegen.cir |
| refmon time-out, tt / slow / fast | 51.4 / 63.2 / 41.6 ns | schematic, refmon alone (earlier revision) |
| count window, tt | exactly 64 and 128 reference cycles | schematic, winsync bench |

The plots in `doc/plots/` show the tuning curves at tt (`tuning_tt.png`,
osc bench), the settling run's lock transient (`lock_settling_tt.png`, design run of b9d41b4 on the committed characterisation, benches/loop/plot_lock.py), the
transistor step run (`lock_step_tt.png`) and the phase noise by source at
tt (`phase_noise_tt.png`, the model bench's run build/wip/model/tt2, an
estimate from device noise).

### Output clocks

A lane's duty is the share of the period during which its pair's
difference (ck0 - ck180, or ck90 - ck270) is positive, read at the pair's
differential crossings, where its receiver switches. It is given as d and
100 - d, so that the worse side is judged against 48 to 52 %. The
single-ended duty, each output against the midpoint of its own swing, is
given for information only. The quadrature error is the largest departure
from 90 degrees among the four quarter periods between the differential
crossings of I and Q at qdiv's outputs. At the lane outputs (ck0 - ck180
against ck90 - ck270), where a user takes the clocks, the quadrature error
includes both lanebufs' mismatch besides qdiv's error, so under mismatch it
is larger than at qdiv's outputs, and it is not specified: the qdiv bench
prints it for information (nominal devices 0.274 / 0.458 / 0.057 deg at
tt / slow / fast; qdiv_samples2 nominal, qdiv_slow3, qdiv_fast2), and no
figure under mismatch is recorded.

The output clocks' figures are in the following table. All are from the
schematic, qdiv and both lanebufs on the corner's tank with the core's
loads on I and Q, in design runs of the qdiv bench (benches/qdiv/run.py)
and the lane bench (benches/lane/run.py) outside CI on qdiv of commit
1eeff44 and lanebuf of ae6e130. The run folders named are under
build/wip/output; the crossings' runs and their conditions are recorded
in doc/crossings/qdiv.md and lanebuf.md.

| figure | value | run |
|---|---|---|
| division ratio | 2 at every corner, crossing and sample: each output cycle holds 2 rising tank crossings | schematic, qdiv and lane benches (every run named here) |
| quadrature error, tt / slow / fast | 0.224 / 0.242 / 0.037 deg | schematic, qdiv bench in the CI run of 065799e |
| quadrature error, four crossings | 0.07 to 0.37 deg | schematic, qdiv bench (crossings/qdiv) |
| quadrature error, 20 mismatch samples at tt | 0.090 to 0.679 deg (sample 3 the largest) | schematic, qdiv bench, 12.8 GHz deck, CI run of 065799e |
| lane duty, tt / slow / fast | 49.998 to 50.002 % | schematic, lane bench (lane_samples nominal, lane_corners) |
| lane duty, four crossings | 50.00 % within 0.003 % | schematic, lane bench (crossings/lane) |
| lane duty, 20 mismatch samples at tt | 49.345 to 50.655 % | schematic, lane bench in the CI run of 065799e |
| single-ended duty, for information | 51.0 to 51.7 % at the corners and crossings; 50.49 to 51.97 % over the 20 samples | schematic, lane bench (lane_samples, lane_corners, crossings/lane) |
| lane swing a side | 0.36 V at tt, 0.33 slow, 0.32 fast; lowest 0.242 V at the ss -40 C crossing | schematic, lane bench (lane_samples nominal, lane_corners, crossings/lane) |
| divider's own frequency at I, still clock | 14.05 GHz at tt, 18.69 at fast; stands still at slow | schematic, qdiv bench, quiet deck (qdiv_samples2 nominal, qdiv_slow3, qdiv_fast2) |
| largest Vce / LV MOS voltage, qdiv and lanebufs | 1.003 V (a lanebuf input device, fast) / 1.138 V (qdiv's clock switch, gate to bulk, slow) | schematic, qdiv bench (qdiv_fast2, qdiv_slow3) and lane bench (lane_corners) |

## 6. What is not built

The duty and quadrature monitor, the drawn qdiv and the logic's OpenROAD flow
are not built. The spur chain is built but runs outside CI for its CPU time
(about 70 minutes a corner) and has not given a settled figure. `signoff/pending` lists each with its reason.
