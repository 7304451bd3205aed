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
| osc_core | cross-coupled npn13G2, bases AC-coupled and biased below vdd; tail from a 3-bit DAC (32 + 3 code units of 100 uA) | 4.1 mA at the calibrated code |
| ampdet | HBT emitter followers into a 100 fF peak hold, StrongARM comparator on clk_lg; trip about 0.41 V a side | 0.2 mA |
| bank_coarse | 6 binary units of two 2.07 um MIM behind LV NMOS switches, HV pull-ups, switch nodes held at 0.07 vdd; about 39 MHz a step at tt | |
| bank_fine | 128 unary switched MOS-capacitor units behind 135 fF series couplers; 0.69 to 0.89 MHz a step | |
| pulsegen | CMOS-to-CML input (HV), two equal CML delay cells with HV trims held near threshold on a 0.37 vdd divider, single-level NOR, strobe gates copying the NOR's edges against their own reference; weak input widens the strobe spacing | 4.63 mA |
| injpair | npn13G2 pair on the tank; tail mirrored 0.85:1 from the same DAC as osc_core's half, weak mode 1/5 to 1/8 of it by wsel | 2.2 mA strong at amp code 4 |
| qdiv | CML master-slave divide-by-two; data and hold pairs with each HBT two npn13G2 Nx=1 instances; rppd loads of 106 ohm, 4 by 1.365 um; AC-coupled LV MOS clock pair; tail of 30 units of 100 uA a latch | 5.33 mA at tt, 4.26 slow, 5.83 fast (qdiv bench, schematic) |
| lanebuf | CML buffer: npn13G2 Nx=2 pair, 130 ohm rppd loads, tail of 27 units of 100 uA, into 50 fF kit MIM a side | 2.62 mA each at tt, 2.26 slow, 2.51 fast (lane bench, schematic) |
| elflop | CML flops: at each strobe one flop samples the qdiv phase that turns there and one the steady phase; a CML XNOR removes the divider state (early = Q xnor I at the leading strobe, late = I xnor Q at the trailing one) | 3.2 mA |
| div8buf, div8 | always-biased input buffer, gate after it, three clearable CML stages behind series enable switches | 1.7 mA, 6.1 mA enabled |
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
| tuning range, tt / slow / fast | 11.84 to 14.30 / 11.33 to 13.78 / 12.40 to 14.83 GHz | schematic, osc bench (sign-off run of 33c8b06) |
| least coarse band overlap, tt / slow / fast | 128.8 / 89.9 / 176.7 % | schematic, osc bench (same run) |
| coarse step near 12.8 GHz, tt / slow / fast | 37.6 / 40.9 / 32.4 MHz | schematic, osc bench (same run) |
| largest fine step, tt / slow / fast | -0.81 / -0.71 / -0.85 MHz (a higher code lowers the frequency) | schematic, osc bench (same run) |
| fine range in coarse steps, tt / slow / fast | 2.55 / 2.16 / 3.07 | schematic, osc bench (same run) |
| calibrated amp code and swing a side, tt / slow / fast | 1, 0.420 V / 6, 0.427 V / 0, 0.415 V | schematic, osc bench with ampdet (same run) |
| largest HBT Vce on the tank, tt / slow / fast | 1.32 / 1.37 / 1.34 V | schematic, osc bench (same run) |
| search-to-lock load shift, tt / slow / fast | 1.30 / 1.64 / 0.84 MHz | schematic, osc bench (same run) |
| injection bandwidth f_L (strong), tt / slow / fast | 16.85 / 9.60 / 18.73 MHz at the calibrated tail codes 1 / 6 / 0, from the settling after a 10 ps reference step, against a twin run with no step (14.6 / 11.7 / 16.7 MHz at the reset code 4) | schematic, inj bench (runs in build/plant, the decks CI runs) |
| weak f_L, tt | 5.67 MHz from the settling after the hand-over, 2.22 MHz from the lock points of two codes (weak_sel 1, cells before 96b77fe) | schematic, spur runs (build/wip/spur/tt) |
| reference spur, tt | -45.94 dBc at the tracked code (cells before 96b77fe), -46.47 dBc one fine step above it (revised cells); one step below not measured | schematic, spur runs |
| pulse width tau, tt / slow / fast | 42.37 / 42.16 / 43.88 ps | schematic, benches/inj/pulsegen.cir |
| strobe dead band half-width, strong / weak, tt / slow / fast | 0.84 / 5.08, 2.24 / 6.47, 1.39 / 5.57 ps | schematic, benches/inj/pulsegen.cir, at pulsegen's outputs |
| closed loop, tt / slow / fast | locked; residual detuning 0.203 / 0.023 / 3.486 MHz after 3.5 us | behavioural oscillator and dividers fitted at the corner (calibrated tail codes), RTL in d_cosim (settling run of the loop bench, build/wip/lead/loop2_*) |
| transistor loop, tt / slow / fast | 16 cycles in every reference period (count_error 0); sign errors 0 / 7 / 0 (slow: kicks in the pull-in); step settling 9.66 / undecided / 8.28 ns against the model's 8.81 / 15.94 / 7.86 ns (8.78 / - / 5.12 %) | schematic, every analog block as transistors, RTL in d_cosim, strong injection (transistor run of the loop bench, build/wip/lead/loop2_*) |
| power, locked, tt | 47.16 mW (strong injection, tail code 1, div8 disabled but drawing 1.93 mA; pulsegen 4.75, qdiv 5.18, lanebuf 3.81 each, tank 4.03, elflop 3.20, injpair 1.83 mA); 40.12 mW at slow, 49.53 mW at fast | schematic, transistor run of the loop bench (build/wip/lead/loop2_*) |
| counter, tt / fast | exact in 4 windows at 12.80 to 13.10 GHz / at 14.0 GHz; fails at slow | schematic, benches/counter |
| lock time from power-up, worst over the sweeps, tt / slow / fast | 3.127 / 3.529 / 3.303 us; held code within 0.50 fine codes of the null | RTL against the plant model (logic bench; plant from tests/cases/plant, fits at the calibrated tail codes) |
| oscillator phase noise L(1 MHz), free running, tt / slow | -105.4 / -105.9 dBc/Hz, white part only | estimate from device noise: ISF of 24 charge kicks and .noise at 16 frozen bias points (model bench design runs) |
| edge jitter of qdiv / lanebuf / pulsegen, tt | 14.1 / 10.3 / 28.7 fs rms | estimate from .noise at the frozen switching edges |
| refmon time-out, tt / slow / fast | 51.4 / 63.2 / 41.6 ns | schematic, refmon alone (earlier revision) |
| count window, tt | exactly 64 and 128 reference cycles | schematic, winsync bench |

### Output clocks

A lane's duty is the share of the period during which its pair's
difference (ck0 - ck180, or ck90 - ck270) is positive, read at the pair's
differential crossings, where its receiver switches. It is given as d and
100 - d, so that the worse side is judged against 48 to 52 %. The
single-ended duty, each output against the midpoint of its own swing, is
given for information only. The quadrature error is the largest departure
from 90 degrees among the four quarter periods between the differential
crossings of I and Q at qdiv's outputs.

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
| quadrature error, tt / slow / fast | 0.245 / 0.334 / 0.044 deg, worst of 12.48, 12.8 and 13.12 GHz | schematic, qdiv bench (qdiv_samples2 nominal, qdiv_slow3, qdiv_fast2) |
| quadrature error, four crossings | 0.07 to 0.37 deg | schematic, qdiv bench (crossings/qdiv) |
| quadrature error, 20 mismatch samples at tt | 0.168 to 0.965 deg on 19 samples; 1.589 deg on sample 17, over the 1.5 deg limit (missed; signoff/pending, quad_error) | schematic, qdiv bench, 12.8 GHz deck (qdiv_samples2) |
| lane duty, tt / slow / fast | 49.998 to 50.002 % | schematic, lane bench (lane_samples nominal, lane_corners) |
| lane duty, four crossings | 50.00 % within 0.003 % | schematic, lane bench (crossings/lane) |
| lane duty, 20 mismatch samples at tt | 49.259 to 50.741 % | schematic, lane bench (lane_samples) |
| single-ended duty, for information | 51.0 to 51.7 % at the corners and crossings; 50.49 to 51.97 % over the 20 samples | schematic, lane bench (lane_samples, lane_corners, crossings/lane) |
| lane swing a side | 0.36 V at tt, 0.33 slow, 0.32 fast; lowest 0.242 V at the ss -40 C crossing | schematic, lane bench (lane_samples nominal, lane_corners, crossings/lane) |
| divider's own frequency at I, still clock | 14.05 GHz at tt, 18.69 at fast; stands still at slow | schematic, qdiv bench, quiet deck (qdiv_samples2 nominal, qdiv_slow3, qdiv_fast2) |
| largest Vce / LV MOS voltage, qdiv and lanebufs | 1.003 V (a lanebuf input device, fast) / 1.138 V (qdiv's clock switch, gate to bulk, slow) | schematic, qdiv bench (qdiv_fast2, qdiv_slow3) and lane bench (lane_corners) |

## 6. What is not built

The duty and quadrature monitor, the drawn qdiv and the logic's OpenROAD flow
are not built. The spur run and the model bench are built but run outside CI
for their CPU time, and have not yet given their figures at every corner. `signoff/pending` lists each with its reason.
