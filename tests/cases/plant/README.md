# Plant runs: each corner's characterisation

Each corner's folder holds three files from the make plant run of f90c7be
(the osc bench and the inj bench's characterisation mode at tt, slow and
fast on the committed cells; schematic), collected by
model/plant_collect.py (`make plant` makes them again):

- `tuning.csv`: the osc bench's band edges, copied whole from its run folder
  (spec/osc/<corner>/tuning.csv): the frequency at fine 0 and fine 128 of
  every coarse code, lock loading (div8buf's gate shut).
- `runs.log`: three lines copied verbatim from that run's logs: the osc
  bench's `band holding` line (fine steps at codes 0, 63 and 127, frequency
  at one code in search and lock loading) from spec/osc/<corner>/command.log,
  and the `tank fit` and `injection fit` lines (fine step at the fit code,
  strong f_L, pulse width, dead band derived from the pulse width) of the
  inj bench, whose fits are the loop bench's.
- `characterisation.json`: the inj bench's tank fit (coarse code, f(fine)
  quadratic, every free-running run) and strong injection fit (f_L, gain,
  settling constant, pulse width and delay, settled phase, derived dead
  band, swing), with a digest of the circuit they ran on (every leaf netlist
  in build/cells, the hand-written levels, fit.cir, adler.cir and
  benches/inj/inj.cir, comment lines left out), the osc bench's calibrated
  tail DAC code at the corner, adler.py's figures of each strength (the
  locked part of injpair's current at f0 over a span of phase: f_L, current,
  swing, capacitance, lock angle) and elflop's turns in each strength
  against that strength's null (the turn runs of benches/inj/run.py), or
  the reason a turn run was refused. At slow the inj bench ended on its
  refused weak turn run; that corner's file was written from the run's
  folders by `benches/loop/run.py replay` (no simulation, every deck's
  parameters checked against the run's), its "run" field says so.

Readers:
- model/plant_params.py writes model/params_{tt,slow,fast}.json (the logic
  bench's plant) from `tuning.csv` and `runs.log`.
- The model bench (benches/model/run.py) takes the tuning table, search
  loading and turn-on shift from `tuning.csv` and `runs.log`, and the codes
  and f_L of both strengths from `characterisation.json`, digest-checked.
- The inj bench in CI (`benches/loop/run.py step`) takes its codes from
  `characterisation.json`, digest-checked, and runs its own step run.
- The loop bench (`benches/loop/run.py loop`) takes the codes, the tank
  curve, the injection fit, the tail DAC code, adler.py's weak f_L and each
  strength's turns from `characterisation.json` (the settling run is not
  made at a corner whose turn run was refused), and fails when its digest differs from the cells
  being signed off, or its corner or supplies differ from the run's.

The three characterisation.json files, tuning.csv and runs.log are those
of the make plant run of f90c7be (schematic), written by
`model.plant_collect`; the adler sections hold every key adler.py writes,
among them the pull's parts against the swing at the settled phase
(locked_re, locked_im, admittance_re, admittance_im, mixing_re,
mixing_im) that the model agreement takes.
