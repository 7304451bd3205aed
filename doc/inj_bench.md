# Injection bench

`benches/inj/run.py` (`make inj-spur`, outside CI) runs plain ngspice decks
at the corner; Python writes each run's parameters (`inj_params.spice`) and
the corner's includes (`corner.spice`), runs the decks side by side (2 at
once, `INJ_JOBS`), and measures. The set-up and the runs are the loop
benches' (`benches/loop/spice.py`); `benches/inj/injsim.py` adds this
bench's decks, levels and codes. Every figure below is from the schematic.

## Decks

| deck | what | length |
|---|---|---|
| `pulsegen.cir` | pulsegen into injpair (collectors on vdd) and elflop's strobe inputs; strong, then weak from 3.4 ns | 5 ns |
| `inj.cir`, free | tank_core, merged fine bank, benches/lib/tank_loads.spice (every load of the chip), injection off | 3 ns |
| `inj.cir`, step | strong lock for 28 reference periods, a 10 ps reference step, 16 periods more | 55 ns |
| `inj.cir`, spur, tracked code | strong pull-in for 32 periods; weak, the reference stepped with the switch by a guess of the move to the weak lock point; 96 weak periods, FFT over the last 16 | 180 ns |
| `inj.cir`, spur, either side | the same with the step from the tracked run's fitted lock point, 48 weak periods | 120 ns |
| `inj.cir`, drift | pulses off, strobes on, 12 codes off: the tank slides about 1 ps a period | 120 ns |

The code search (coarse by thirds at fine 64, then fine 48 and 80) takes
8 to 10 free runs.

## The spur sides under drift (CI)

The inj bench in CI is `benches/inj/ci.py`: the loop bench's tank,
strong-injection and Adler fits (`benches/loop/run.py inj`, which prints
`bandwidth_mhz`) run beside the spur chain of `run.py` (`spur_sides`), which
takes the corner's coarse code, the fit's fine code and the calibrated tail
code from the committed characterisation (`tests/cases/plant/<corner>`,
refused when made on other cells). Locked mode steps no code while early and
late disagree, so under drift it may hold any code whose weak lock phase
lies in elflop's weak dead band; the row's case is one step outward from the
outermost of them, on either side (`benches/inj/spurplan.py`). The chain,
every deck started where its measurement starts:

| deck | what | length |
|---|---|---|
| free runs, weak | injection off, inj_weak high: the fit's code and 6 either side, then every code whose detuning lies within f_L,w and two steps, one more at each end | 3 ns each |
| `benches/loop/adler.cir` | at the code nearest 16 f_ref: Adler's f_L = I_f0 / (4 pi C V) in both strengths (`benches/loop/adler.py`); the weak null from the weak current's angle to the swing (no quadrature current at the null) | about 18 ns |
| turn run | weak strobes, two weak pulses (the weak pulse centre), then the pulses off 7 codes faster: the tank slides about 0.55 ps a period over more than half a tank period about the strong fit's lock point, placed by a probe | 80 periods |
| probe | two weak pulses from 1 ns: the first pulse's phase | 2.4 periods |
| side | weak from the first pulse, which the probe places on the side's predicted lock phase; FFT over the last 16 of 60 periods | 60 periods |

The lock phase is null - asin(df / f_L,w) / 2 pi f0 (a fast tank leads:
the lock points fall as the free frequency rises, in every spur run). The
held codes are those whose lock phase lies between the weak turns (or the
two that bracket a band narrower than a code). A side whose free-running
detuning is not inside f_L,w has no lock; a side's window is refused when
its phase moves more than 0.002 ps a period (one phase a reference period,
at the pulse centres, so that the spur's own modulation drops out; a side
1 % past its range crawls 0.0026 ps a period at its slowest), or when it
settles more than 80 degrees from the weak null (too near the edge to tell
lock from a crawl). Then `spur_dbc` is not printed and the row reads not
measured; a run that fails exits non-zero. Printed beside `spur_dbc` (the
worse side): each side's figure, the phase-only and lane figures, f_L in
both strengths, the weak band's half-width and offset, and f_L,w from the
sides' settled phases (against the weak null, and the two together) as a
cross-check of the Adler figure.

## Weak strength by tail DAC code (P14)

Adler's weak f_L (`benches/loop/adler.py`'s window: weak from the run's
start at the strong crest, 10 weak periods, a 4-period window, the pair's
idle admittance fitted in the window) for each weak_sel, at each corner's
characterisation codes and calibrated tail DAC code; schematic, design
runs outside CI (build/wip/spur/runs/p14_fast, p14_slow, p14b_tt, tt3, on
the netlists in build/cells at 11:43 UTC for tt, after commit 8d4c0bd, and
11:52 for slow and fast, after 1eeff44; the tank
slid 0.2 to 0.9 ps a period in the windows, whose halves agree within
1.5 %):

| corner | tail DAC code | weak_sel 0 | 1 | 2 | 3 |
|---|---|---|---|---|---|
| fast | 0 | 4.342 | 3.516 | **2.916** | 2.468 MHz |
| tt | 1 | 3.614 | **2.908** | not run | not run |
| slow | 6 | **2.782** | 2.297 | not run | not run |

These single-window figures read the whole current at f0 at one phase.
adler.py now fits the locked part of the current over a span of phase
(doc/failures/model-agreement-slow.md), which reads higher; on its span runs
(schematic, at each corner's characterisation codes; build/wip/adler2,
build/wip/weaktable):

| corner | tail DAC code | weak_sel 0 | 1 | 2 | 3 |
|---|---|---|---|---|---|
| fast | 0 | not run | not run | 3.924 | **3.450** MHz |
| tt | 1 | not run | 3.778 | 3.247 | **2.852** MHz |
| slow | 5 | 3.487 | **2.860** | not run | not run |

The logic's table (register 0x07, reset 0x05AF: codes 0 and 1 to weak_sel
3, 2 and 3 to 2, 4 and 5 to 1, 6 and 7 to 0) gives the settings in bold;
the spur chain takes weak_sel from it (run.py weak_setting, through
adler.py). On the present cells (make plant run of f90c7be, schematic)
the table holds 2.7 to 3.3 MHz at the code each corner calibrates to:
f_L,w reads 2.897 MHz at tt (amp code 1, weak_sel 3), 2.819 at slow (code
6, weak_sel 0) and 2.878 at fast (code 0, weak_sel 3), with injpair's weak
ladder of D = 8, 9, 11, 12 units (doc/failures/injpair-strength-step.md).

## Runs of the spur chain

Design run at tt outside CI (schematic; the chain of `spur_sides` with one
job, on the codes of the committed characterisation, coarse 35, fit's code
47, amp code 1, weak_sel 1; one netlist, build/cells at 12:09 UTC;
build/wip/spur/runs/tt5):

- weak free runs: +11.168, +6.560, +1.977 MHz at fine 41, 47, 53; nearest
  16 f_ref fine 56; then fine 49 to 62 at -0.75 to -0.77 MHz a code (56:
  -0.298 MHz).
- Adler at fine 56: f_L 19.118 MHz strong, 3.164 MHz weak; nulls from the
  current's angle 19.71 ps (strong) and 20.02 ps (weak) after the pulse
  centre.
- turn run (fine 42, 1.0 ps a period, 796 s CPU): weak turns 0.39 ps
  before and 10.82 ps after the weak null: half-width 5.61 ps, centre 5.21
  ps late; weak pulse 104.6 ps after the reference edge.
- held codes 56, 57, 58; sides 55 (+0.463 MHz, predicted lock phase 18.19
  ps) and 59 (-2.553 MHz, 0.81 f_L,w, 31.69 ps): both inside f_L,w.
- side 55 (60 periods, 1106 s CPU): the first pulse met the tank at 19.08
  ps (0.9 ps off the probe's placement), and the phase settled to about
  15.8 ps, turning by 0.01 ps over the last periods; the window was refused
  (off-grid line -59.3 dB, drift -0.004 ps a period): no figure. The lock
  phase lies 4.2 ps before the weak null, where Adler's 3.164 MHz puts it
  1.8 ps before: read through sin theta = df / f_L,w it gives 1.39 MHz.
  Side 59 had not ended when this was written.

## The spur runs (tracked code, outside CI)

The weak lock point lies away from the strong one: about 12 ps below it at
tt with the cells before commit 96b77fe (the swing falls from 0.47 to
0.41 V a side as the strong tail turns off), near it with those of
96b77fe. Left to settle, a move of 12 ps takes
about 130 weak periods before a 16-period window drifts less than the
measurement allows (doc/failures/inj-spur-weak-lock-point.md). So the
reference steps by the predicted move at the switch:

- tracked code: step = WEAK_NULL_SHIFT + lock phase at the strong f_L less
  lock phase at the weak f_L, at the free run's detuning (a guess from tt);
- either side: the tracked run's phase before the switch and fitted weak
  lock point, each moved by the code's lock phase at its strength, plus
  the amplitude's quick move after the switch as the tracked run had it.

A wrong step costs settling only: the FFT refuses any window whose
off-grid lines are not 60 dB down (a drift of about 0.005 ps a period on a
-40 dBc tone, tests/test_spur_weak.py), or that does not hold 16 tank
cycles in every period. The lock phase is -asin(df / f_L) / 2 pi f0: a tank
faster than 16 f_ref leads (the lock points fall as the free frequency
rises, in the strong and the weak runs at tt alike).

## Figures

- `bandwidth_mhz`: strong f_L from the step's settling constant tau,
  g = 1 - exp(-T_ref/tau), f_L = f_ref g / 2 pi (one quantity, L4).
- `weak_bandwidth_mhz`: weak f_L from the settling after the switch at
  the tracked code, fitted from 4 periods after it to the end (the same
  g and f_L as the strong one). At tt it reads 2.5 times the f_L that the
  lock points at two codes give (see Runs): the weak injection is not a
  one-constant lock, and the figure is printed with the lock points' f_L
  beside it.
- `spur_tracked_dbc`: FFT of tp - tn over 16 whole reference periods
  (rectangular window, every line of a locked record on a bin), sidebands
  at 15 and 17 f_ref against 16 f_ref, at the code nearest 16 f_ref.
  `spur_dbc` (the ref_spur row): the same one fine step either side, the
  worse side. The window must be whole periods, the carrier the largest
  line, the off-grid lines 60 dB down, and every period of the window
  exactly 16 tank cycles, or the bench fails.
- `spur_phase_dbc`: the same sideband from zero-crossing times against an
  ideal clock (narrow-band PM, beta/2); `lane_spur_dbc`: the sideband of
  ck0 - ck180 at 7 and 9 f_ref against 8 f_ref.
- pulse generator: tau, strobe spacing, dead band half-width
  |spacing - T0/2| / 2 and the strobe midpoint against the pulse centre, in
  both modes; the largest LV terminal pair and HBT Vce in pulsegen, injpair
  and elflop.

## Turn phases of both strengths (the characterisation)

`make plant`'s inj mode (`benches/loop/run.py inj`) runs the turn run in
each strength (`strength_turn_runs`: strong strobes and pulses with
`weak_before` 0, weak with 1) at the fits' coarse code, 7 codes faster
than their fine code, at the calibrated tail code and the table's
weak_sel, beside Adler's runs and the step run: a probe of the strength
each, then both turn runs side by side. The runs are placed before any
null is known, from the tank's crest (a quarter period after the pulse
centre, where a pulse pushes no phase). Each strength's turns are read
against its own null, from Adler's run of that strength (the locked
current's angle to the swing) after its own pulse centre; early must be
high where the tank leads past its turn and late where it trails, or the
run is refused as swapped. characterisation.json's `turns` section holds
each strength's early and late turn, offset (the band's centre against
the null; a later crossing positive) and half-width; the loop bench's
settling run takes them (its null is the offset negated, since
settling.cir counts a leading phase positive) and refuses a file without
them. Design run at tt (schematic, the committed characterisation's codes:
coarse 35, fine 36 for 50, tail code 1, weak_sel 3; build/wip/turns/tt1 of
the turns worktree): probes 55 and 52 s, turn runs 754 and 768 s CPU side
by side (13 minutes wall); strong turns +5.83 and +4.72 ps about the strong
null (17.80 ps after the strong pulse centre), an overlap of one period of
the drift (1.09 ps a period): offset +5.28 ps, half-width -0.55 ps; weak
turns -2.89 and +7.19 ps about the weak null (23.84 ps; the weak tank
slides 1.64 ps a period): offset +2.15 ps, half-width 5.04 ps
(doc/failures/elflop-strong-band-late.md).

## Entry points for other benches

```python
import run as inj          # sys.path: benches/inj
setup = injsim.Setup(run=folder)          # corner from signoff's environment
inj.find_codes(setup, amp)                # -> coarse, fine, fine step (Hz, signed), f at fine
inj.measure_injection(setup, coarse, fine, strength="strong", amp=None, wsel=1)
    # -> dict f_lock (Hz), tau_step (s), gain, pulse_width (s), pulse_delay (s),
    #    settled_error (s), swing (V a side)
inj.measure_turns(setup, coarse, fine, strength="weak", amp=None, wsel=1,
                  injection=None, free=None)
    # -> dict offset (s), half_width (s), early_turn, late_turn, null (s)
```

`measure_turns` takes the injection null from a locked run at (coarse, fine)
and the free frequency there (null = settled error + asin(detuning / f_L) /
2 pi f0: a fast tank leads, as the spur runs' lock points at tt show), then
holds the pulses off at 12 codes away so the tank drifts past the null, and
reads early and late once a reference period. measure_injection's weak step
comes 512 weak periods after the switch (640 ns, about 2.3 CPU hours), past
the 40-minute time-out of a run; the spur chain takes the weak null from
Adler's current angle instead and needs neither.

## CPU

Measured at tt on a shared machine (see each run's line in the bench log):
pulse generator deck 70 s; a free run 30 to 60 s; the decks with the tank
13 to 14 s of CPU a simulated nanosecond with KLU (73 s with the default
solver, doc/failures/inj-bench-cpu.md): the strong step run 722 s, the
tracked spur run 2268 s, a spur run either side about 1700 s.

## Runs

### Spur runs at tt, cells before commit 96b77fe

Schematic, tt, amp code 1, weak_sel 1 (1/6 of the strong tail), injpair
and pulsegen as they stood before commit 96b77fe (I_inj/I_osc 0.5). Run
folders under build/wip/spur/tt (not committed); the bench's functions
driven a step at a time (the code search, the tracked run with the strong
step run, then the runs either side).

- codes (free runs, 30 to 62 s CPU each): coarse 33, fine 41 nearest
  12.8 GHz; free 12.800933 / 12.800157 / 12.799382 GHz at fine 40 / 41 /
  42 (steps of -0.776 and -0.775 MHz).
- strong step run at fine 41 (step_strong_c33_f041, 722 s CPU): f_L 18.85
  MHz (tau 7.80 ns, g 0.148), pulse 43.44 ps wide, 103.5 ps after the
  reference edge, swing 0.474 V a side. The strong lock points before the
  switch at fine 40 and 42 give 20.7 MHz.
- spur run at fine 41 (spur_c33_f041_w1; 32 strong periods, reference
  step 10.49 ps with the switch, 96 weak, window of 16; 2268 s CPU): the
  tank started 1.6 ps off its weak lock point and the window passed every
  check (off-grid lines -79.8 dB, drift 0.002 ps over the window, 16 cycles
  in every period). Tank sidebands -45.94 dBc (15 f_ref) and -50.29 dBc
  (17 f_ref); phase-only -47.94 dBc; lane (ck0 - ck180) -55.43 dBc; weak
  swing 0.408 V a side. Weak settling tau 27.4 ns: f_L 5.67 MHz (5.4 to
  6.2 MHz as the fit starts 2 to 16 periods after the switch).
- spur runs at fine 40 and 42 (48 weak periods, steps 13.66 and 11.28 ps
  from the tracked run's fit with its weak f_L of 5.67 MHz; 1700 and
  1707 s CPU): both refused, off-grid lines -48.2 and -48.1 dB, the phase
  still moving 0.015 and 0.018 ps a period in the window. No figure. Fine
  40 settled with tau 34 to 36 periods to a lock point 4.5 ps below fine
  41's: with fine 41's the two lock points give a weak f_L of 2.22 MHz,
  0.4 times the settling's. Fine 42's phase still rose after 80 weak
  periods, its local constant lengthening from 150 to 270 periods as the
  fit moves later: one step below, the weak lock sits near the edge of its
  range (0.62 MHz of detuning against 2.22 MHz).

So at the tracked code weak_sel 1 meets -40 dBc with 5.9 dB to spare; one
step either side, the row's own case, has no figure at tt.

### Spur runs at tt, cells of commit 96b77fe

injpair at I_inj/I_osc 0.425 and the new pulsegen, same codes (not
re-searched).

- spur run at fine 40 (step 16.81 ps from the runs above, 48 weak periods;
  1537 s CPU): strong lock point -55.6 ps against -60.2 before; after the
  switch the phase rose 17 ps and still moved 0.12 ps a period in the
  window: refused. The weak lock point of this design lies near or above
  the strong one, not 12 ps below it.
- spur run at fine 40 (step -4.10 ps, a guess from the record above, 100
  weak periods; 2454 s CPU): passed every check (off-grid lines -62.7 dB,
  drift 0.064 ps over the window, 16 cycles in every period). Tank
  sidebands -51.98 dBc (15 f_ref) and -46.47 dBc (17 f_ref); phase-only
  -53.53 dBc; lane -56.72 dBc. One step above the tracked code this design
  meets -40 dBc with 6.5 dB to spare; one step below (fine 42) and the
  tracked code were not run on it.

### Earlier runs

tt, schematic, `signoff sim signoff/nevquad.toml inj --corner tt --out
build/wip/inj/tt -j 2` (amp code 1, weak_sel 1):

- pulse generator deck: tau 43.53 ps; strong spacing 43.16 ps, dead band
  2.05 ps; weak spacing 49.00 ps, dead band 4.97 ps; strobe centre 1.72 /
  0.80 ps after the pulse centre; 7.45 mA; 70 s CPU.
- codes: coarse 26, fine 35 nearest 12.8 GHz (12.80003 GHz), fine step
  -0.732 MHz (free runs of 45 to 64 s CPU each).
- step run (16 strong periods, 10 ps step, 16 more; 800 s CPU): tau 7.22 ns,
  g 0.159, f_L 20.2 MHz, pulse width 43.4 ps, reference edge to pulse
  centre 103 ps, swing 0.450 V a side. The strong pull-in had not finished
  before the step (0.45 ps a period), so the bench's check refuses this
  record; the figures come from the free-end fit of the settling after the
  step, outside the bench. Pull-in is now 28 periods.
- spur run at fine 34 (16 strong periods, 48 weak, 16 in the window; 1874 s
  CPU): 16 tank cycles in every period, weak f_L about 4.1 MHz (tau 38 ns,
  from the settling after the switch, which still held the end of the
  strong pull-in), but the phase still drifted 0.07 ps a period in the
  window; the spur measurement refused the record (off-grid line -35.7 dB).
  No spur figure. The spur runs now settle 128 weak periods.
- spur run at fine 36: stopped (no CPU left before the deadline).
