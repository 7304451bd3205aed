# Closed-loop CPU time

## 1. Timing run

Before the loop bench was wired, 10 ns of the flattened transistor deck was
timed at the typical corner with ngspice (one thread, trap, 1.5 ps maximum
step). The deck held the bias, the tank with the merged fine bank, injpair,
pulsegen, qdiv, two lane buffers, two CML-to-CMOS converters, div8buf, div8,
the TSPC counter, refdiv8, winsync and refmon, all from their schematics;
elflop and the logic were not yet in it. The whole deck as the loop bench
runs it held the kit devices counted in the following table (first landing;
the amplitude detector, the tail DAC and the 6-bit coarse bank have been
added since).

| device | instances |
|---|---|
| sg13_lv_nmos | 497 |
| sg13_lv_pmos | 345 |
| npn13G2 | 88 |
| rppd | 131 |
| cap_cmim | 72 |
| cparasitic (wire estimates) | 165 |

The run took 230 s for 10 ns (6,798 time points, 34 ms a point) on a machine
whose eight cores were busy with other simulations. Most of the time is the
loading of the PSP and r3_cmc OSDI devices: a deck of the tank alone spent
3.8 s of 4.4 s in matrix load over 1,960 iterations. KLU shortened the same
run by 11 %, which does not change the decision.

## 2. Decision

The lock run needs about 1 us of simulated time: the acquire steps, the
dead-band search and two locked-mode tracking periods of 160 ns. At the timed
rate that is about 6 hours a corner, far over 30 minutes, so the loop bench
makes the two runs that stand in for it, each figure naming its run. Both
are plain ngspice decks under benches/loop; run.py writes their .param
values (loop_params.spice) and the corner's files (corner.spice) into a run
folder, runs them there and reads their results.

- fit.cir: the tank at fixed codes with the chip's tank loads
  (benches/lib/tank_loads.spice, as the osc bench), free-running for the
  tuning fit, or pulled in by strong injection and given a 10 ps reference
  step, 40 cycles of it (three settling constants at the slowest corner's
  16 ns); its settling constant is the transistors' side of
  model_agreement.
- adler.cir: the same tank and loads, injpair's collectors sensed; a free
  run in each strength with the reference held gives the pair's idle
  admittance, then a strong run and a weak run started on the crest give
  f_L = I_f0 / (4 pi C V) a side (benches/loop/adler.py). The model takes
  the strong run's whole pull (the locked part's f_L and lock phase, and
  the pair's admittance mixed by the pulses' 2 f0 component, which adds
  its slope at the lock point) and predicts the step's settling by its
  own recursion (model/step.py); the settling run takes the weak f_L.
- settling.cir: the settling run. The real logic in d_cosim; the
  oscillator, the injection (strong and weak gain as the logic's inj_weak
  selects, each kicking about its own null, the weak null the
  characterisation's null_gap after the strong), elflop (null and dead band
  in each strength, against that strength's null) and the dividers
  behavioural, fitted at the corner; under weak injection the oscillator
  runs the characterisation's weak_step off its strong-injection frequency
  at the same code. It gives `locked` and `residual_detuning_mhz`.
- transistor.cir: two decks of every analog block as transistors
  (nevquad_core, the fine bank with its static units merged), the logic in
  d_cosim, started in lock at the fitted codes and the calibrated tail DAC
  code after one probe run: the step deck (strong, 16 reference edges, a
  10 ps step on the 8th: `count_error`, `sign_errors`) and the weak deck
  (inj_weak held high from a kit buffer, 12 edges: `count_error`,
  `power_mw` with the logic's estimate and the monitor's idle budget, and
  every block's current). They run side by side after the probe: 7, 16
  and 13 CPU-minutes at tt (6 ns of warm-up each), where the one deck of
  40 edges took 50 to 60.

Since the characterisation (tests/cases/plant/README.md), the loop bench in
CI runs the transistor run and the settling run side by side from its start,
on the tank and injection fits that the inj bench's decks made at the
corner and committed with a digest of the cells; the fits are not run again
by the loop bench, and `make plant` makes them again when the cells change.

## 3. Measured CPU of the loop bench

All runs one thread each on the shared eight-core machine, whose load ran
at 8 to 12 throughout, so the same deck took up to twice as long from one
run to the next (build/wip/loop; schematic; tt unless named).

| deck | simulated | time points | CPU | run |
|---|---|---|---|---|
| fit.cir, free tank | 4 ns | 2,750 | 42 to 84 s; 100 to 172 s under more load | tr_tt, sim_tt, set_slow |
| fit.cir, injection and step | 50 ns (40 reference cycles) | 35,092 | 771 s tt, 1,034 s slow | tr_tt, sim_slow |
| fit.cir, injection and step | 60 ns (48 reference cycles) | | 1,363 s tt, 1,378 s slow | sim_tt, set_slow |
| settling.cir, turn-on run | 0.26 us | 58,132 | 47 s | set_tt |
| settling.cir, full run | 1.5 us | 333,901 | 254 s tt, 271 s tt | set_tt, sim_tt |
| transistor.cir | 32.7 ns (26 reference edges) | 22,529 | 1,969 s (87 ms a point, 60 s a ns) | tr_tt |
| fit.cir, injection and step | 58 ns (46 reference cycles), with its twin | | 1,177 s and 1,160 s | inj_tt |
| adler.cir, probe; strong; weak | 3.5; 13.5; 18.5 ns | | 50 s; 279 s; 349 s | inj_tt |
| settling.cir, full run | 3.5 us | | 605 s | settle_tt |
| transistor.cir, probe | 6.65 ns | | 400 s | tr_tt |
| transistor.cir, step deck | 25.3 ns (16 reference edges) | | 982 s | tr_tt |
| transistor.cir, weak deck | 20.3 ns (12 reference edges) | | 805 s | tr_tt |

The inj bench at tt (amplitude calibration, six tank fits, adler.py's three
runs, the probe and the 46-cycle step run with its twin, two at a time)
took 2,486 CPU seconds and 36 minutes of wall time on the loaded machine
(build/wip/loop/inj_tt, a run of `signoff sim`).

A corner of the loop bench runs six tank fits two at a time (about 4
minutes), then the transistor run (now 30 reference edges, about 37 ns:
about 37 CPU-minutes at the tr_tt rate) beside the injection fit (now 48
reference cycles, 60 ns: about 15 CPU-minutes) and the settling run
(about 5 CPU-minutes). Projected wall time on an idle machine: about 42
minutes a corner with two ngspice runs at once, over the 35-minute aim;
the bench's `minutes = 75` covers it. The transistor run of 30 edges has
not yet been timed: the one started at 17:43 (build/wip/loop/tr2_tt) ran
at 0.45 ns a minute under a load of 12 and was stopped after 2.3 ns.

The whole transistor loop stays out of CI; no whole-transistor lock run has
been made yet.
