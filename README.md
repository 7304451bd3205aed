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
9ffa979 (started 01:13 UTC, 8 cores, an empty HOME, 69 minutes): SIGNOFF
OPEN, 27 of 36 specification items passed, every failure on the pending
list, the planted lock-detector fault caught. Rows marked
"characterisation" are computed by the bench from `tests/cases/plant` (the
make plant run of 513099a on the committed cells), digest-checked against
the cells. Every figure is from schematic netlists, the RTL, the model, or
the settling run (oscillator and dividers behavioural, fitted at the corner
by transistor runs, elflop's dead band in each strength from its turns
measured on transistors); no block is drawn yet.

The closed loop does not lock in the settling run: elflop's strong turns,
measured on transistors, lie 5.6 / 12.4 / 8.2 ps after the strong null
with no dead band to speak of, so strong injection leaves the fine code
several MHz off and weak injection slips there (loop_turn_phases,
inj_turn_phases and pulsegen_strobe_centre in `signoff/pending`; the fix
is finding P8). Until this revision the settling run took a dead band
derived from the pulse width and centred on the null, and locked at every
corner on it. Design runs after that CI run found that the turn runs take
their pulse centre with the tank about 27 ps off the null, which makes the
measured bands later than the circuit's by about 4.1 / 8.4 / 2.5 ps;
against the reference edge the strong zero lies +1.0 to +2.2 ps late of
the null at tt, still with no dead band (doc/failures/elflop-strong-band-late.md,
third look). Both the measurement and the strobes are open.

| row | limit | tt / slow / fast | run | kind |
|---|---|---|---|---|
| range_low | at most 12.48 GHz | 11.845 / 11.340 / 12.415 GHz | osc bench, CI run of 9ffa979 | schematic |
| range_high | at least 13.12 GHz | 14.318 / 13.787 / 14.840 GHz | osc bench, CI run of 9ffa979 | schematic |
| band_overlap | at least 30 % | 128.9 / 85.7 / 176.8 % | osc bench, CI run of 9ffa979 | schematic |
| fine_step (own rows too) | at most 8 MHz | 0.825 / 0.713 / 0.876 MHz | osc bench, CI run of 9ffa979 | schematic |
| fine_range (own) | at least 2 coarse steps | 2.551 / 2.167 / 3.039 | osc bench, CI run of 9ffa979 | schematic |
| swing_calibrated (own) | 0.40 to 0.45 V | 0.422 / 0.429 / 0.420 V (amp codes 1 / 6 / 0) | osc bench, CI run of 9ffa979 | schematic |
| vce_tank (own) | at most 1.5 V | 1.416 / 1.490 / 1.417 V, every run, top band included | osc bench, CI run of 9ffa979 | schematic |
| lv_oxide_osc (own) | at most 1.32 V | 1.244 / 1.245 / 1.291 V | osc bench, CI run of 9ffa979 | schematic |
| load_shift (own) | at most 0.5 fine step | 0.150 / 0.283 / 0.061 | osc bench, CI run of 9ffa979 | schematic |
| injection_bandwidth | at most 80 MHz | 17.108 / 11.081 / 18.600 MHz | inj bench step run, CI run of 9ffa979 | schematic |
| handover_hold (own) | at most 0.8 (weak detuning at the hand-over code over f_L,w) | 0.679 / not measured (run refused: the strong part settled 4.7 ps late of its prediction) / 2.627 (pending) | inj bench's hand-over deck, design runs of the handover_deck branch (benches/loop/handover.py) | schematic |
| model_agreement | at most 20 % | 1.94 / 0.26 / 11.29 % | loop bench, CI run of 9ffa979 (characterisation): model/step.py's recursion at adler.py's locked-part f_L 17.825 / 11.357 / 18.179 MHz against the step run | model and schematic |
| quad_error | at most 1.5 deg, 20 samples | 0.171 to 1.603 deg (sample 17 over, pending) | qdiv bench, CI run of 9ffa979 | schematic |
| quad_error_corners | at most 1.5 deg | 0.248 / 0.342 / 0.041 deg | qdiv bench, CI run of 9ffa979 | schematic |
| lane_duty | 48 to 52 %, 20 samples | 49.261 to 50.739 % | lane bench, CI run of 9ffa979 | schematic |
| lane_duty_corners | 48 to 52 % | 49.998 to 50.002 % at every corner | lane bench, CI run of 9ffa979 | schematic |
| jitter (stretch 1.0 ps) | at most 1.5 ps | 0.225 ps at tt, an estimate from device noise; not counted: the locked-mode tracking wander, the bank control lines, the supplies | model bench, CI run of 9ffa979 | model on schematic block runs |
| lock_time | at most 4 us | 3.108 / 2.977 / 3.068 us (the plant model's dead band still derived from the pulse width) | model bench, CI run of 9ffa979 (characterisation) | model and RTL |
| counter | at most 1 count | 0 / 1 / 1 | model bench's counter decks, CI run of 9ffa979 | schematic |
| lock_typical, lock_corners | 1 | 0 / fails / 0 (slow: lock lost at the strong-to-weak hand-over; the settling run not made, its weak turn run refused; pending) | loop bench settling run, CI run of 9ffa979 | behavioural blocks fitted at the corner, measured turns, RTL |
| residual_detuning | at most 8 MHz | 5.607 / fails (lock lost at the hand-over; not run) / 10.612 MHz (pending) | loop bench settling run, CI run of 9ffa979 | behavioural blocks fitted at the corner, measured turns, RTL |
| lock_count | 0 | 0 / 0 / 0 | loop bench transistor decks, CI run of 9ffa979 | schematic, every analog block as transistors, RTL in d_cosim |
| lock_sign | 0 | 0 / 0 / 0, against the run's own lock point (the step fit with the characterisation's settling constant held) | loop bench transistor decks, CI run of 9ffa979 | schematic, every analog block as transistors, RTL in d_cosim |
| power | at most 50 mW | 43.19 mW at tt, weak locked, logic estimate and monitor budget counted | loop bench weak deck, CI run of 9ffa979 | schematic and estimate |
| logic_bench, logic_reset | 0 | 0, 0 | logic bench, CI run of 9ffa979 | RTL and model |
| count_window_64, count_window_128, early_retimed, late_retimed (own) | 64, 128, 0, 0 | as specified at every corner | winsync bench, CI run of 9ffa979 | schematic |
| ref_spur, monitor_flags, logic_route, logic_setup, logic_hold | | not measured in CI | | see signoff/pending |

Rows that are not met, and parts that are not built, are listed with their
reasons, and the design-run figures reached, in `signoff/pending`, which CI
prints. The sign-off part of the CI run of 9ffa979 took 66 minutes on 8
cores, over its 60, with make test beside it (ci_time).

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
