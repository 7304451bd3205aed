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

## Second look: the lock point at slow (lock_sign)

model_agreement now takes its settling from the characterisation's step
run, and the step deck holds 16 edges, 8 pulses after the step on edge 8.
The kicks are judged against the run's own lock point, the final value of
an exponential fit of those pulses. At slow the settling constant is
12.7 ns, 10 reference periods (the characterisation's step run), so the 8
pulses are under one constant and rise almost in a line (0.51, 0.70,
1.72, 2.76, 3.80, 4.83, 5.85 ps in the CI run of 0f6b612); the fit of
final, step and constant together refused ("the record is too short for
its settling") and sign_errors was not printed.

Fix: the constant is held at the characterisation's step run at the
corner (the inj bench's strong step on transistors at the same codes) and
only the final value and the step are fitted, at every corner; the free
fit is printed beside it and not judged. Read again from that CI run's
step decks (schematic): lock points 17.01 / 12.39 / 17.54 ps at tt / slow
/ fast (the free fit 21.86 / refused / 18.50 ps; the injection nulls
17.84 / 14.72 / 18.42 ps), fit residuals 0.9 / 2.9 / 0.4 % of the step,
sign errors 0 / 0 / 0 in the kicks, elflop's and winsync's decisions.
A 24-edge deck at slow was the other fix; it adds about a third to the
critical transistor deck's CPU and was not made.
