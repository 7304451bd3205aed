# Plant runs: the logic bench's tuning curves and injection fits

Inputs of model/plant_params.py, which writes model/params_{tt,slow,fast}.json.
Each corner's folder holds two files from the whole sign-off run of commit
2d08a0a (`signoff run signoff/nevquad.toml` on a clean clone; schematic):

- `tuning.csv`: the osc bench's band edges, copied whole from its run folder
  (spec/osc/<corner>/tuning.csv): the frequency at fine 0 and fine 128 of
  every coarse code, lock loading (div8buf's gate shut), calibrated amp code.
- `runs.log`: three lines copied verbatim from that run's logs: the osc
  bench's `band holding` line (fine steps at codes 0, 63 and 127, frequency
  at one code in search and lock loading) from spec/osc/<corner>/command.log,
  and the loop bench's `tank fit` and `injection fit` lines (fine step at the
  fit code, strong f_L, pulse width, dead band derived from the pulse width)
  from spec/loop/<corner>/command.log.
