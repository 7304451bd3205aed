# CI: decks ended by wall-clock limits on a loaded machine

The whole `.ci/run` on a clean clone of commit 4462df8 (the model bench back
in CI, 16 signoff slots, about 35 ngspice processes on 8 cores) was ended
by hand after 47 minutes: the inj bench's strong step run and its twin at
tt had been killed by the bench itself at 40 minutes of wall time
("ngspice ran past 40 minutes"), about 9 CPU minutes into decks that need
15 to 18, and the bench had started its fallback pair; the loop bench's
transistor decks (45 minutes), the settling run (30) and the counter decks
(60) were on course for the same end, each running at a quarter of a core.

Cause: the loop, inj, counter and model benches bounded each deck by wall
time. On a machine shared by every bench at every corner, wall time
measures the load, not the deck.

Fix: each deck's bound is its own CPU time, read from the process's /proc
stat while it runs (benches/loop/spice.py process_cpu, and the same in
benches/counter/count.py and benches/model/decks.py; tests/test_deck_cpu.py);
the bounds keep their numbers, now CPU minutes, at least twice each deck's
CPU in its design runs. A bench that hangs still ends at signoff's own
minutes for the bench.
