# nevquad

nevquad is a 6.4 GHz quadrature clock IP on IHP SG13G2 for the write path of
a DRAM interface. An 800 MHz reference drives a CML pulse generator whose
pulses, about half an oscillator period wide, are injected through an
npn13G2 pair into a 12.8 GHz cross-coupled LC oscillator (N = 16). A CML
master-slave divide-by-two gives the four 6.4 GHz phases, and CML buffers
drive the lanes. The tank tunes by a 6-bit binary coarse bank and a 128-unit
unary fine bank, and its swing is set in start by an amplitude calibration
(a tank peak detector read by a clocked comparator sets a 3-bit tail DAC of
the oscillator and the injection pair together). With injection off, a
frequency-locked band search sets both codes from a count of oscillator
cycles. With injection on, an early/late flop that samples the divided
oscillator at the pulse's edges steps the fine bank to hold the injection
null: strong injection while it acquires, weak once it is locked, because
the reference spur grows with the injection bandwidth.

## 1. Block diagram

```
 ref 800 MHz --+--> refdiv8 --> clk_lg 100 MHz --> logic --+--> coarse[5:0], fine[127:0], amp[2:0]
               +--> winsync (window, early/late) --------->+--> inj_en, inj_weak, cnt_gate, cnt_clr, div_en
               |
 pulsegen --pulse--> injpair --> tank tp/tn ---+--> qdiv --I,Q--> lanebuf x2 --> ck0/180, ck90/270
   | lead, trail    osc_core, coil,            |       \--> elflop --> cml2cmos --> winsync
   | refout         bank_coarse, bank_fine     +--> div8buf --> div8 --> tspc_cnt --> count
   +--> refmon --> ref_ok
```

## 2. Results

The table below gives each row with its figures at tt, slow and fast. The
last whole `signoff run`, made by `.ci/run` on a clean clone of commit
dba03e4, did not pass: the osc bench at fast had not ended after its 60
minutes (its decks ran niced and its four calibration runs took 8 to 11
minutes each under the loop bench's transistor runs), so the spec check
ended in error; the decks run at normal priority with 90 minutes since,
not yet run in CI. The loop, inj, winsync and logic figures below are
from that run (the transistor run's model agreement from the runs of the
same decks in build/wip/lead/loop2_<corner>); the osc figures at tt are
from that run (the same as before), at slow and fast from the run of
33c8b06. Every figure is from schematic netlists, the RTL, the settling
run (oscillator and dividers behavioural, fitted at the corner by
transistor runs) or the transistor run of the loop; no block is drawn yet.

| row | limit | tt / slow / fast | run | kind |
|---|---|---|---|---|
| range_low | at most 12.48 GHz | 11.837 / 11.334 / 12.402 GHz | osc bench | schematic |
| range_high | at least 13.12 GHz | 14.303 / 13.780 / 14.831 GHz | osc bench | schematic |
| band_overlap | at least 30 % | 128.8 / 89.9 / 176.7 % | osc bench | schematic |
| fine_step | at most 8 MHz | 0.813 / 0.713 / 0.846 MHz | osc bench | schematic |
| injection_bandwidth | at most 80 MHz | 16.85 / 9.60 / 18.73 MHz | inj bench (strong step run against its twin, at the calibrated tail code) | schematic |
| lock_typical | 1 | 1 | loop bench, settling run | behavioural blocks fitted at the corner, RTL |
| lock_corners | 1 | 1 / 1 / 1 | loop bench, settling run | as lock_typical |
| residual_detuning | at most 8 MHz | 0.203 / 0.023 / 3.486 MHz | loop bench, settling run (3.5 us) | as lock_typical |
| lock_count | 0 cycles | 0 / 0 / 0 | loop bench, transistor run | schematic, every analog block as transistors, RTL in d_cosim |
| lock_sign | 0 cycles | 0 / 7 / 0 (missed at slow, pending) | loop bench, transistor run | as lock_count |
| model_agreement | at most 20 % | 8.78 / not decided / 5.12 % (pending) | loop bench, transistor run against the model at the fitted f_L | as lock_count, and the model |
| power | at most 50 mW | 47.16 mW (tt; 40.12 / 49.53 at slow / fast) | loop bench, transistor run, locked, strong | as lock_count |
| logic_reset | 0 | 0 | logic bench, Icarus reset test | RTL |
| logic_bench | 0 failures | 0 | logic bench, cocotb on the plant model at each corner's parameters | RTL and model |
| count_window_64, count_window_128 (own rows) | exactly 64, 128 | 64, 128 at every corner | winsync bench | schematic |
| early_retimed, late_retimed (own rows) | 0 | 0 at every corner | winsync bench | schematic |
| vce_tank (own row) | at most 1.5 V | 1.322 / 1.369 / 1.338 V | osc bench | schematic |
| lv_oxide_osc (own row) | at most 1.32 V | 1.494 / 1.402 / 1.572 V (missed, pending) | osc bench | schematic |
| fine_step_weak (own row) | at most 0.9 MHz | 0.813 / 0.713 / 0.846 MHz | osc bench | schematic |
| fine_range (own row) | at least 2 coarse steps | 2.548 / 2.163 / 3.067 | osc bench | schematic |
| swing_calibrated (own row) | 0.40 to 0.45 V | 0.420 / 0.427 / 0.415 V | osc bench, calibrated by ampdet | schematic |
| load_shift (own row) | at most 1 fine step | 1.600 / 2.295 / 0.995 (missed, pending) | osc bench | schematic |
| ref_spur, quad_error, quad_error_corners, lane_duty, lane_duty_corners, monitor_flags, jitter, lock_time, counter, logic_route, logic_setup, logic_hold | | not measured in CI | | see signoff/pending |

The residual detuning at fast is the settling run's code before the
centring has found the dead band's second edge: the run takes the strong
f_L (16.7 MHz) for the weak strength as well, which makes its derived dead
band about nine codes wide (signoff/pending, logic_centring).

Rows that are not met, and parts that are not built, are listed with their
reasons, and the design-run figures reached, in `signoff/pending`, which CI
prints. The CI run of 33c8b06 took 72 minutes on 8 cores; the run of
dba03e4 reached the 60 minutes of the spec check with the osc bench at
fast unfinished (doc/failures/ci-time-slots.md).

## 3. Use

Two commands do all the set-up on a fresh machine. The first builds every
view and runs the typical closed loop as the loop bench does (the transistor
run and the settling run side by side, about 40 minutes on 2 cores),
printing `locked`; the second runs the project's tests (the command that CI
runs besides sign-off).

    make loop
    make test

The loop bench takes each corner's tank fits, strong step run and injection
strengths (Adler's relation on injpair's current at f0, `benches/loop/adler.py`)
from `tests/cases/plant/<corner>/characterisation.json` and refuses them once
the cells change; `make plant` makes them again (the osc and inj benches at
every corner, about an hour on 8 cores). Other targets: `make
loop-transistor` runs the loop's transistor decks alone at tt; `make
model-bench CORNER=tt` runs the model bench as CI does (tank, Adler, the
counter's windows, lock time, and at tt the device-noise decks); `make
inj-spur-ci CORNER=tt` runs the injection bench with the spur chain beside
its fits (about 70 minutes a corner, outside CI); `make inj-spur` runs the
older spur, weak-lock and turn-phase runs; `make sweep` runs the RTL's
lock-time sweeps on the plant model and records them in `doc/records/`;
`make plots` remakes the plots in `doc/plots/`. The logic bench needs
cocotb, which `make setup` installs from `requirements.txt`.

## 4. Sign-off

The project needs `signoff`, the sign-off tool installed on the machine
(`signoff help`). CI runs `signoff run` whole on each configuration in
`signoff/`. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending` with its reason.

## 5. Layout of the repository

The repository is organised as in the following table.

| folder | contents |
|---|---|
| `cells/` | leaf cells as xschem schematics, levels above as hand-written SPICE |
| `benches/` | ngspice decks and their scripts, one folder a bench |
| `rtl/` | the logic in SystemVerilog |
| `model/` | the phase-domain model (NumPy, SciPy) |
| `tests/` | pytest for the measurement code and the model, logic benches, cases |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, failure notes, registers, plots |
