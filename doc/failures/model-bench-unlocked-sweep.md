# Model bench: an unlocked lock-time sweep threw away the counter's figure

The model bench prints the counter's count_error and then the RTL's lock
time on the corner's plant. Its lock-time entry (benches/logic/locktime.py)
exits 1 when runs do not lock, and the bench took that as a bench error and
exited 1 itself. Signoff then reads none of the bench's figures at that
corner. In the clean-clone CI run of 6981b31, fast's sweep did not lock
(195 of 195 runs, the measured plant's strong turns late), and the counter
row at fast read "no value" although its decks had run and printed
count_error 1: SIGNOFF FAIL, since counter was not on the pending list.

Cause: a result of the design (runs that do not lock) handled as a failure
of the bench.

Fix (f6e0b1e): when the sweep ends with runs unlocked and no lock_time_us,
the bench prints how many and the widest turn-on detuning, prints no
lock_time_us (the lock_time row fails on the missing figure) and does not
fail; a sweep that exits otherwise (a bad parameter file, no run count, exit
0 with no figure) is still a bench error. Tests in
tests/test_model_bench.py. The CI run of f6e0b1e read count_error 1 at fast
and lock_time not printed there.
