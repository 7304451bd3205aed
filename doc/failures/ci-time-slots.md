# CI over its 60 minutes: benches waiting for slots, fits run twice

The whole `.ci/run` on a clean clone of commit 33c8b06 took 72 minutes on 8
cores (sign-off 66), against at most 60. Its run folders showed three
causes:

- signoff gives each bench command at each corner one of its slots, one a
  core, and starts the rows' benches in the order of the specification's
  rows: osc, inj and loop at tt and slow took the eight slots, each command
  running two or three ngspice processes, and the loop bench at fast started
  only when the first inj bench ended, about 30 minutes in; its fits, step
  run and settling run then ran in series to the end.
- The loop bench ran the inj bench's decks again: the tank fits, the probe,
  the strong step run and its twin, about a quarter of the CI's CPU, to
  give the settling run the values the inj bench had just measured.
- The osc bench's 128 band-edge runs of 0.9 ns each, about half of the CPU.

Fix:

- The inj bench writes characterisation.json (tank fit, strong injection
  fit, a digest of the circuit); `make plant` collects each corner's into
  tests/cases/plant. The loop bench takes its values from there and refuses
  a file made on other cells, and runs the transistor run and the settling
  run side by side from its start. The characterisation of the cells of
  33c8b06 was read again from that run's inj folders (`run.py replay`).
- `.ci/run` gives signoff 16 slots, so that every bench at every corner
  starts at once and the kernel shares the cores.
- Band-edge runs of 0.66 ns read over 0.3 to 0.65 ns: the rows of the run
  of 33c8b06 read again from its waveforms over that window move by at most
  2.5 points of overlap, 6.5 MHz of band edge and 1.5 % of coarse step (slow).
  The three loading runs end at 1.9 ns: they read no switched step.
- The transistor run with KLU: the same tank crossings to 0.02 ps and supply
  currents to 0.01 % as SPARSE over 5 ns at tt, 23 % less CPU.

The transistor run (about 25 CPU minutes a corner) joins the loop bench in
the same change.

Outcome: the whole `.ci/run` on a clean clone of dba03e4 started every
bench at once and ran the inj, loop, winsync and logic benches to their
figures, but the spec check stopped at 60 minutes with the osc bench at fast
unfinished (119 of 128 band runs and two fine steps done): its decks ran
under `nice`, and its four sequential calibration runs at fast (every trial
reads high there) took 8 to 11 minutes each while the un-niced transistor,
settling and step runs held the cores. Second fix, not yet run in CI: the
osc decks run at normal priority and the bench has 90 minutes. The CI's
total CPU also grew by the transistor runs (about 35 CPU minutes a corner),
so the 60 minutes of a whole CI run are not yet shown to hold.

## Third look: every row's bench in CI

The revision that brought the qdiv, lane and model benches into CI raised
its CPU to about 650 CPU minutes: osc about 45 a corner, the inj bench's
fits and step run about 40, the loop bench's probe, strong and weak decks
and settling run about 45, the model bench 55 to 65 (its counter decks 10
to 20 each), qdiv and lane about 50 over their 46 runs. On a clean clone of
ab7d7a4 every corner's benches started at once and the machine ran about 35
processes on its 8 cores; after 45 minutes of sign-off the osc benches were
half done. Fixes made: the inj bench in CI runs only the calibration, tank
fits and step run (`run.py step`; Adler's runs and the characterisation are
`make plant`'s), Adler's runs beside the step run where they are made, the
spur chain (about 70 minutes a corner) and the model bench (run whole only
at tt) outside CI, and every bench's time-out raised for the shared cores. Not yet done: the osc bench's band decks (three
quarters of its CPU), and a model bench that reads the tank and Adler's
figures from the committed characterisation, as the loop bench does, so
that it can return to CI.

## Fourth look

The whole `.ci/run` on a clean clone of 0f6b612 passed in 88 minutes (the
sign-off 85, make test beside it), with the model bench back in CI. Decks'
CPU by bench, from their own printouts: osc 43.7 / 48.4 / 55.4 minutes at
tt / slow / fast, inj about 30 a corner (no calibration or tank fits now),
model 50 / 53 / 44 (the counter decks 13 to 21 each), loop about 45 a corner,
qdiv and lane about 30 and 17 over their samples and corners, winsync 7 a
corner: about 600 CPU minutes, so 8 cores need at least 75 minutes. With
every bench started at once (25 to 35 processes) the loop's transistor decks,
the longest chain, ran at a quarter of a core; 50 minutes in, the osc and
model benches' processes were set to nice 5 by hand, and the osc bench now
does it itself. Not yet done: fewer CPU minutes (the osc bench's band runs,
the step run's twin, the counter decks), which is what 60 minutes needs.

Fifth look: .ci/run on a clean clone of 9ffa979 took 69 minutes (sign-off
66) with no change to the slots: the loop bench's settling run was not
made at slow (its weak turns refused), the osc bench ran at nice 5 from
the start, and no deck was shortened. Still over the 60 minutes (ci_time).
