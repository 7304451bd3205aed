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

The table below gives each row with its figures at tt, slow and fast, from
the last whole `signoff run`, made by `.ci/run` on a clean clone of commit
0f6b612 (started 19:40 UTC, 8 cores, an empty HOME): SIGNOFF OPEN, 26 of
36 specification items passed, every failure on the pending list. Rows
marked "characterisation" are computed by the bench from
`tests/cases/plant` (the make plant run of the committed cells, with
adler.py's span runs), digest-checked against the cells. Every figure is
from schematic netlists, the RTL, the model, or the settling run
(oscillator and dividers behavioural, fitted at the corner by transistor
runs); no block is drawn yet.

| row | limit | tt / slow / fast | run | kind |
|---|---|---|---|---|
| range_low | at most 12.48 GHz | 11.838 / 11.330 / 12.403 GHz | osc bench, CI run of 0f6b612 | schematic |
| range_high | at least 13.12 GHz | 14.309 / 13.799 / 14.832 GHz | osc bench, CI run of 0f6b612 | schematic |
| band_overlap | at least 30 % | 128.8 / 86.9 / 177.2 % | osc bench, CI run of 0f6b612 | schematic |
| fine_step (own rows too) | at most 8 MHz | 0.830 / 0.744 / 0.890 MHz | osc bench, CI run of 0f6b612 | schematic |
| fine_range (own) | at least 2 coarse steps | 2.556 / 2.157 / 3.059 | osc bench, CI run of 0f6b612 | schematic |
| swing_calibrated (own) | 0.40 to 0.45 V | 0.419 / 0.398 / 0.414 V (missed at slow, pending) | osc bench, CI run of 0f6b612 | schematic |
| vce_tank (own) | at most 1.5 V | 1.416 / 1.435 / 1.414 V, every run, top band included | osc bench, CI run of 0f6b612 | schematic |
| lv_oxide_osc (own) | at most 1.32 V | 1.263 / 1.220 / 1.328 V (missed at fast, pending) | osc bench, CI run of 0f6b612 | schematic |
| load_shift (own) | at most 0.5 fine step | 0.754 / 0.809 / 0.566 (missed, pending) | osc bench, CI run of 0f6b612 | schematic |
| injection_bandwidth | at most 80 MHz | 17.336 / 11.934 / 18.975 MHz | inj bench step run, CI run of 0f6b612 | schematic |
| model_agreement | at most 20 % | 1.45 / 0.60 / 12.46 % | loop bench, CI run of 0f6b612 (characterisation): model/step.py's recursion at adler.py's locked-part f_L 18.06 / 12.16 / 18.45 MHz against the step run | model and schematic |
| quad_error | at most 1.5 deg, 20 samples | 0.168 to 1.588 deg (one sample over, pending) | qdiv bench, CI run of 0f6b612 | schematic |
| quad_error_corners | at most 1.5 deg | 0.244 / 0.340 / 0.044 deg | qdiv bench, CI run of 0f6b612 | schematic |
| lane_duty | 48 to 52 %, 20 samples | 49.258 to 50.742 % | lane bench, CI run of 0f6b612 | schematic |
| lane_duty_corners | 48 to 52 % | 49.998 to 50.002 % at every corner | lane bench, CI run of 0f6b612 | schematic |
| jitter (stretch 1.0 ps) | at most 1.5 ps | 0.220 ps at tt, an estimate from device noise; not counted: the locked-mode tracking wander, the bank control lines, the supplies | model bench, CI run of 0f6b612 | model on schematic block runs |
| lock_time | at most 4 us | 3.103 / 2.964 / 3.090 us | model bench, CI run of 0f6b612 (characterisation) | model and RTL |
| counter | at most 1 count | 0 / 0 / 1 (fast r0 257 for 256) | model bench's counter decks, CI run of 0f6b612 | schematic |
| lock_typical, lock_corners | 1 | locked at every corner | loop bench settling run, CI run of 0f6b612 | behavioural blocks fitted at the corner, RTL |
| residual_detuning | at most 8 MHz | 0.289 / 0.040 / 0.013 MHz | loop bench settling run, CI run of 0f6b612 | behavioural blocks fitted at the corner, RTL |
| lock_count | 0 | 0 / 0 / 0 | loop bench transistor decks, CI run of 0f6b612 | schematic, every analog block as transistors, RTL in d_cosim |
| lock_sign | 0 | 0 / not decided / 0 (slow: the step deck too short for its lock point fit, pending) | loop bench transistor decks, CI run of 0f6b612 | schematic, every analog block as transistors, RTL in d_cosim |
| power | at most 50 mW | 43.37 mW at tt, weak locked, logic estimate and monitor budget counted | loop bench weak deck, CI run of 0f6b612 | schematic and estimate |
| logic_bench, logic_reset | 0 | 0, 0; worst lock time 3.104 / 3.017 / 3.160 us on the plant model | logic bench, CI run of 0f6b612 | RTL and model |
| count_window_64, count_window_128, early_retimed, late_retimed (own) | 64, 128, 0, 0 | as specified at every corner | winsync bench, CI run of 0f6b612 | schematic |
| ref_spur, monitor_flags, logic_route, logic_setup, logic_hold | | not measured in CI | | see signoff/pending |

Rows that are not met, and parts that are not built, are listed with their
reasons, and the design-run figures reached, in `signoff/pending`, which CI
prints. The sign-off part of the CI run of 0f6b612 took 85 minutes on 8
cores, over its 60: about 600 CPU minutes of decks with every corner's
benches sharing the cores (25 to 35 processes); 50 minutes in, the osc and
model benches' processes were set to nice 5 by hand so that the loop's
transistor decks could end (the osc bench now sets it itself); the figures
do not depend on it (doc/failures/ci-time-slots.md,
doc/failures/ci-deck-wall-limits.md).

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
model-bench CORNER=tt` runs the model bench at one corner as CI runs it
(the counter's windows, lock time on the committed characterisation, and at
tt the device-noise decks); `make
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
