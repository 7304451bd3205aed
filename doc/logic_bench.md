# Logic bench

## 1. Design

The logic bench runs the RTL itself (rtl/*.sv, top nevquad_logic) in Icarus
under cocotb and closes its loops around a plant model written in Python
(model/plant.py, class LoopPlant). The plant holds no copy of the logic. It
stands for the analog blocks as the logic sees them, one reference cycle at
a time, with each corner's parameters from model/params_<corner>.json.

| block | plant |
|---|---|
| oscillator | frequency from the coarse and fine codes on the corner's tuning curve; phase against 16 times the reference |
| pulsegen and injpair | a kick of g sin(theta) a reference cycle while inj_en is high, g = 2 pi f_L / f_ref (so f_L = f_ref g / 2 pi), f_L of the strong or the weak strength as inj_weak selects |
| elflop and winsync | early and late from the phase at the pulse before the state-4 edge, against the injection null with the dead band and offset of the strength in use; both flops turn again half an oscillator period away |
| div8 and tspc_cnt | oscillator edges counted from the state-4 edge after cnt_gate rises to the state-4 edge after it falls, plus the case's count error (-1, 0 or +1); cleared by cnt_clr; div8's three bits read 0 while div_en is low |
| ampdet | amp_hi from the swing at the previous cycle's amp code against the threshold (tests/cases/logic_amplitude.json) |
| refmon | ref_ok falls 50 ns after the reference stops and rises with its first edge |

The harness drives clk_lg from the plant's own reference (8 reference cycles
a logic cycle), reads the outputs half a cycle after each rising edge and
drives early, late, count and amp_hi at the falling edge, the state-4 edge.
Weak-injection values that a parameter file does not hold come from
tests/cases/logic_weak_mode.json (planned budget, named there).

## 2. Cases

Each case is self-checking and prints one pass or fail line, with a summary
of the mode sequence for a failing case.

| case | passes when |
|---|---|
| interface | every port of the logic top has its width |
| sweep, every corner | targets from 12.48 to 13.12 GHz (reference = target / 16) in 5 MHz steps, count errors -1, 0, +1: lock within 4 us of power-up; injection turns on at a detuning under 0.8 of the corner's strong f_L; for 2 us past lock no lol, no fall of lock, no slip of the plant's phase, weak injection, fine code 16 to 112; the held code within 0.75 fine codes of the null, and never more than 1.05 codes past the weak dead band after lock |
| named cases (tests/cases) | as a sweep point |
| cal fail | a target 300 MHz above or below every band: cal_fail rises within 10 us and stays, the status register holds the flag and mode 7, no injection, no lock, no count |
| reference stop | lock, then the reference stops for 1 us and returns 1 % high or low: lol high and lock low 100 ns after the stop, relock within 4 us of the return, held as a sweep point |
| dead band, every corner | weak dead band of 0.3 and 0.7 codes (half-width) with the null at fine 64.5: lock within 4 us, no lol, the code within a code of the band, and the held code within 0.75 fine codes of the null |
| drifting band, every corner | 0.75 codes, the tank drifting half a code over 1 us in locked mode: over the last 1.5 us lock has fallen, or the code holds one value inside the band with no slip |
| amplitude calibration | four swing curves rising with the code: amp reads 4 at power-up, ends on the largest code at or below the threshold, inside 0.40 to 0.45 V, and holds through the search; weak_sel reads the weak table's entry for that code |
| re-search | the tank jumps 60 MHz (tt), or drifts 3 MHz/us to a bank end (slow): lol, a new search, relock within 4 us of lol |

## 3. Figures

`failures` counts the failing cases, each sweep point one, and any case that
did not report. `lock_time_us` is the worst lock time from power-up over the
sweep at every corner, and `turn_on_detuning_mhz` the largest detuning at
which injection turned on; both are printed for each corner as well, with
the case that gave them. `centre_codes` (and `centre_codes_<corner>`) is the
largest distance of the held code from the null, in fine codes, over the
sweeps. The plan runs in two Icarus processes side by side, each job in one
of them, and a line is printed as each ends.

## 4. Use

    bash benches/logic/run.sh                          reset test and every case
    python3 -m benches.logic.run --only function --match "dead band" --dump
    python3 -m benches.logic.locktime --params FILE.json [--step-mhz 2.5] [--processes 2]

The second form runs a subset and writes each job's trace as CSV. The third
runs the lock-from-power-up sweep (12.48 to 13.12 GHz, 2.5 MHz steps, count
errors -1, 0, +1, 771 runs) on one parameter file, such as the model bench's
measured one, and prints `lock_time_us` when every run locked, with the
slowest case and the widest turn-on detuning.

## 5. Results

model/params_<corner>.json are written by model/plant_params.py from the osc
bench's band edges and the inj bench's strong fits at each corner's
calibrated tail code in the whole sign-off run of commit 33c8b06
(schematic; tests/cases/plant), the weak strength still planned. The runs
below are of the RTL of commit 14ff42c against that plant. They come from
the plant model and the RTL, not from transistors.

The whole bench (5 MHz steps, 1188 jobs, run build/wip/logic/bench4), the
lock-time entry on each corner's parameter file (2.5 MHz steps, 771 runs a
corner, runs build/wip/logic/lt3_<corner>) and `python3 -m model.sweep` at
1 MHz steps at slow (1923 runs, run build/wip/logic/sweep3_slow) gave the
figures in the following table.

| figure | tt | slow | fast |
|---|---|---|---|
| failures, whole bench and sweeps | 0 | 0 | 0 |
| worst lock time, us, 5 MHz steps | 3.115 | 3.255 | 3.164 |
| worst lock time, us, 2.5 MHz steps | 3.115 | 3.255 | 3.164 |
| its case, 2.5 MHz steps | 12.490 GHz, count -1 | 13.095 GHz, count +1 | 12.540 GHz, count -1 |
| median lock time, us, 2.5 MHz steps | 2.587 | 2.794 | 2.831 |
| turn-on detuning, MHz, 2.5 MHz steps | -6.64 to +5.78 | -7.12 to +5.12 | -6.49 to +7.33 |
| 0.8 of the strong f_L, MHz | 13.48 | 7.68 | 14.98 |
| held code from the null, fine codes, 5 MHz steps | 0.494 | 0.506 | 0.492 |
| worst lock time, us, 1 MHz steps | not run | 3.255 (turn-on -7.19 to +5.39 MHz) | not run |

The worst lock time, 3.255 us at slow, lies 0.75 us (19 %) under the 4 us
limit. At 1 MHz steps the RTL of commit 48316fe (a trim of two codes) read
3.116 us at tt and 3.168 us at fast with no failure (runs
build/wip/logic/sweep2_tt, sweep2_fast). The plant's load shift is that of the cells of commit 33c8b06 (1.30,
1.64 and 0.84 MHz at tt, slow and fast), while the search's trim of one code
suits the committed div8buf (0.52 and 0.43 MHz at tt and slow in osc bench
design runs); with the slow plant's shift set to 0.426 MHz the slow sweep at
2.5 MHz reads 3.137 us and turn-on detunings up to +6.33 MHz (run
build/wip/logic/rev_slow_trim1). The whole bench took 197 s of wall time and
290 s of CPU on two processes on a loaded machine (reset test included); the
lock-time entry 114 to 122 s of wall time and 164 to 200 s of CPU a corner.
The RTL before the 2 Wf count (commit 2ee1381) read at slow over the same
range a worst lock time of 3.768 us and turn-on detunings down to -15.21 MHz
(2.5 MHz steps, run build/wip/logic/before_slow;
doc/failures/logic-turn-on-count-error.md). Earlier results and the faults
they showed are in doc/failures/logic-*.md.
