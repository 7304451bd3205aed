# Transistor loop run: step record shorter than two settling constants

The same run (build/wip/loop/tr_tt) held 14 reference cycles after the
reference step, 16.25 ns. The strong settling constant there is about
8 ns, and the injection bench's fit calls a record shorter than two
constants undecided, so model_error_pct was not measured and the bench
stopped. By hand the error fell by 0.857 to 0.825 a cycle, 8.1 to 7.2 ns,
against the model's 7.54 ns.

Fix: the run holds 30 reference edges, 18 cycles after the step on edge
11; an undecided fit now leaves model_error_pct unprinted (its row then
fails as missing) and keeps the run's other figures. Not yet rerun.
