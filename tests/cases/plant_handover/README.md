# Made-up characterisations: the weak step and the nulls (test input)

Not a run. Each corner's folder is a copy of tests/cases/plant/<corner> as
committed from the make plant run of 513099a (schematic), with the keys that
the plant now reads and that run did not write typed in by hand:

- `adler.weak_step`: the tank's free-running frequency under weak injection
  less under strong injection at the same code, +8.0 / +10.1 / +4.6 MHz at
  tt / slow / fast, the step that transistor runs of today's cells show
  (typed in, not read from a run folder);
- `adler.strong.null_delay`, `adler.weak.null_delay`: copied from the
  committed `turns.<strength>.null`;
- the turns (`early_turn`, `late_turn`, `offset`) moved from the strength's
  null to the reference edge (turn + null), as the plant reads them.

The slow corner keeps its refused weak turn run: the plant cannot be built
there. tuning.csv and runs.log are the committed ones. The `run` field of
each file says it is made up, so every source in a parameter file written
from it says so too. tests/test_plant_handover.py reads them; the runs
named in the commit that added them used them with `model.plant_params
--runs tests/cases/plant_handover`.
