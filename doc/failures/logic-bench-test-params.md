# Model and plant tests read the corner parameter files

**Seen in.** `python3 -m pytest tests/test_model.py tests/test_plant.py` after
model/params_*.json were regenerated from the corner runs: 11 failures (a
5-bit curve's codes, f_L 20 MHz, no turn-on shift, no weak values in the
file), none of them in the code under test.

**Cause.** The known answers were worked out on the planned tt file, which the
tests read from model/params_tt.json, the file the benches use.

**Fix.** The planned tt set is kept, frozen, as tests/cases/params_planned_tt.json
and the two tests read it; test_plant's pull-in answer now adds the turn-on
shift. The corner files have their own tests (tests/test_plant_params.py).
