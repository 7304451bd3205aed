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
065799e (started 06:31 UTC, 8 cores, an empty HOME, 101 minutes): SIGNOFF
OPEN, 29 of 37 specification items passed, every failure on the pending
list, the planted lock-detector fault caught. Rows marked "characterisation" are computed by the
bench from `tests/cases/plant` (the make plant run of f90c7be on the
committed cells), digest-checked against the cells. Every figure is from
schematic netlists, the RTL, the model, or the settling run (oscillator and
dividers behavioural, fitted at the corner by transistor runs, each
injection strength's f_L, free-running frequency, null and elflop turns
measured on transistors); no block is drawn yet.

elflop's strobes now sit near each strength's injection null at every
corner: the strong band's centre lies -1.52 / -0.26 / +0.74 ps and the weak
band's -1.04 / -0.86 / +0.53 ps from their nulls at tt / slow / fast
(doc/failures/strobes-off-null-over-corners.md). injpair holds the tank's
frequency when the strength changes (weak step +0.15 / +0.71 / -0.16 MHz).
The settling run locks at every corner. Weak injection holds the code that
strong acquisition leaves at every corner, at 0.69 / 0.91 / 0.74 of its
lock range; slow misses the 0.8 margin (handover_hold). The model's lock
from power-up misses at tt (lock_time, logic_bench): strong acquisition
stops with the tank about 2 MHz off, and the weak tracker's walk of about
4 codes outlasts the lock detector's 64 cycles. There is no strong dead
band, because elflop's sampling delay still moves about 2.3 ps from tt to
fast (pulsegen_strobe_centre).

| row | limit | tt / slow / fast | run | kind |
|---|---|---|---|---|
| range_low | at most 12.48 GHz | 11.764 / 11.261 / 12.332 GHz | osc bench, CI run of 065799e | schematic |
| range_high | at least 13.12 GHz | 14.187 / 13.656 / 14.704 GHz | osc bench, CI run of 065799e | schematic |
| band_overlap | at least 30 % | 128.9 / 87.0 / 178.1 % | osc bench, CI run of 065799e | schematic |
| fine_step (own rows too) | at most 8 MHz | 0.840 / 0.717 / 0.870 MHz | osc bench, CI run of 065799e | schematic |
| fine_range (own) | at least 2 coarse steps | 2.284 / 2.070 / 3.178 | osc bench, CI run of 065799e | schematic |
| swing_calibrated (own) | 0.40 to 0.45 V | 0.409 / 0.417 / 0.406 V (amp codes 1 / 6 / 0) | osc bench, CI run of 065799e | schematic |
| vce_tank (own) | at most 1.5 V | 1.430 / 1.471 / 1.430 V, every run, top band included | osc bench, CI run of 065799e | schematic |
| lv_oxide_osc (own) | at most 1.32 V | 1.230 / 1.233 / 1.292 V | osc bench, CI run of 065799e | schematic |
| load_shift (own) | at most 0.5 fine step | 0.153 / 0.281 / 0.048 | osc bench, CI run of 065799e | schematic |
| injection_bandwidth | at most 80 MHz | 18.035 / 11.408 / 21.681 MHz | inj bench step run, CI run of 065799e | schematic |
| handover_hold (own) | at most 0.8 (weak detuning at the hand-over code over f_L,w) | 0.692 / 0.914 (pending) / 0.737 | inj bench's hand-over deck, CI run of 065799e | schematic |
| model_agreement | at most 20 % | 10.69 / 1.07 / 17.17 % | loop bench, CI run of 065799e (characterisation): model/step.py's recursion on adler.py's whole pull (locked part 16.526 / 8.779 / 23.786 MHz and its 2 f0 mixing part) against the step run | model and schematic |
| quad_error | at most 1.5 deg, 20 samples | 0.090 to 0.679 deg | qdiv bench, CI run of 065799e | schematic |
| quad_error_corners | at most 1.5 deg | 0.224 / 0.242 / 0.037 deg | qdiv bench, CI run of 065799e | schematic |
| lane_duty | 48 to 52 %, 20 samples | 49.345 to 50.655 % | lane bench, CI run of 065799e | schematic |
| lane_duty_corners | 48 to 52 % | 49.999 to 50.001 % at every corner | lane bench, CI run of 065799e | schematic |
| jitter (stretch 1.0 ps) | at most 1.5 ps | 0.225 ps at tt, an estimate from device noise; not counted: the locked-mode tracking wander, the bank control lines, the supplies | model bench, CI run of 065799e | model on schematic block runs |
| lock_time | at most 4 us | no figure at tt (22 of 195 runs do not lock; pending) / 3.259 / 3.139 us | model bench, CI run of 065799e (characterisation: each strength's f_L, free-running frequency, null and turns) | model and RTL |
| counter | at most 1 count | 0 / 1 / 1 | model bench's counter decks, CI run of 065799e | schematic |
| lock_typical, lock_corners | 1 | 1 / 1 / 1 | loop bench settling run, CI run of 065799e | behavioural blocks fitted at the corner, measured strengths and turns, RTL |
| residual_detuning | at most 8 MHz | 0.628 / 0.059 / 0.027 MHz | loop bench settling run, CI run of 065799e | behavioural blocks fitted at the corner, measured strengths and turns, RTL |
| lock_count | 0 | 0 / 0 / 0 | loop bench transistor decks, CI run of 065799e | schematic, every analog block as transistors, RTL in d_cosim |
| lock_sign | 0 | 0 / 0 / 0, against the run's own lock point (the step fit with the characterisation's settling constant held) | loop bench transistor decks, CI run of 065799e | schematic, every analog block as transistors, RTL in d_cosim |
| power | at most 50 mW | 46.48 mW at tt, weak locked, logic estimate and monitor budget counted (7.0 % margin; power_margin) | loop bench weak deck, CI run of 065799e | schematic and estimate |
| logic_bench, logic_reset | 0 | 76 (73 tt sweep runs; pending), 0 | logic bench, CI run of 065799e | RTL and model |
| count_window_64, count_window_128, early_retimed, late_retimed (own) | 64, 128, 0, 0 | as specified at every corner | winsync bench, CI run of 065799e | schematic |
| ref_spur, monitor_flags, logic_route, logic_setup, logic_hold | | not measured in CI | | see signoff/pending |

Rows that are not met, and parts that are not built, are listed with their
reasons, and the design-run figures reached, in `signoff/pending`, which CI
prints. The CI run of 065799e took 101 minutes on 8 cores, make test
beside the sign-off.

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
