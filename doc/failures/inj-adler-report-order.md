# inj bench: Adler's report stopped the characterisation at slow and fast

The characterisation run of the committed cells (`make plant`) stopped the
inj bench at slow and fast after Adler's strong and weak runs had ended:
`adler.report` prints every entry of the result, and the weak setting
(an integer) had been added to it before the report, so the report failed
on it and the step run never started. tt had started on the code before the
weak setting joined the result and was not affected.

Fix: the report runs before the weak setting is added
(benches/loop/run.py adler_runs; tests/test_characterisation.py checks the
order). The slow and fast benches were resumed in their own folders with
every finished run read again (the same parameter files and finished logs)
and the probe and step runs simulated, so the characterisation in
tests/cases/plant comes from one set of decks per corner.
