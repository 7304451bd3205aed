# Made-up characterisations: the weak step and the nulls (test input)

Not a run. Each corner's folder is a copy of tests/cases/plant/<corner> as
committed from the make plant run of 513099a (schematic), with the keys of
the characterisation's present format, which that run did not write, typed
in by hand:

- `adler.weak_step`: the tank's free-running frequency under weak injection
  less under strong injection at the same code, +8.0 / +10.1 / +4.6 MHz at
  tt / slow / fast, the step that transistor runs of today's cells show
  (typed in, not read from a run folder), carried by made-up free shifts
  (`free_shift`, `idle_detuning`, `detuning`: strong 0, weak the step);
- `adler.<strength>.pulse_delay` and `null`: copied from the committed
  `turns.<strength>` (the injection fit's pulse delay where the turn run was
  refused); `null_delay` their sum, `adler.null_gap` the weak less the
  strong;
- the turns kept as committed, against each strength's null, with
  `turns.reference` set to "reference edge" and `turns.<strength>.null` to
  the null delay.

The slow corner keeps its refused weak turn run: the plant cannot be built
there. tuning.csv and runs.log are the committed ones. The `run` field of
each file says it is made up, so every source in a parameter file written
from it says so too. tests/test_plant_handover.py,
tests/test_plant_params.py and tests/test_turns.py read them; the runs named
in the commits that added them used them with `model.plant_params --runs
tests/cases/plant_handover`, and the settling runs named in the commit
that ran settling.cir with the weak step used the tt copy with
`LOOP_PLANT=tests/cases/plant_handover benches/loop/run.py settling`.
