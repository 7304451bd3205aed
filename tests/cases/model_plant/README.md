# Model bench: a frozen corner characterisation

`tt/` is a copy of tests/cases/plant/tt as committed in b3bc446 (the make
plant run's tank and step fits, the Adler section from adler.py's span
runs). tests/test_model_bench.py types its known answers from it, so that
a later characterisation does not move them; the bench itself reads
tests/cases/plant.
