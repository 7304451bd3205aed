# Known plant runs for the tests of model/plant_params.py

The osc and loop benches' runs of the whole sign-off run of commit 2d08a0a
(schematic), as tests/cases/plant held them before the characterisation of
33c8b06 replaced them: `tuning.csv` (band edges) and `runs.log` (the osc
bench's band-holding line, the tank-fit and injection-fit lines) for each
corner. tests/test_plant_params.py reads its known answers from these, so
that they hold whichever run tests/cases/plant holds.
