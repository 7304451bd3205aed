# Loop fits: the injection fit's pull-in was not over at the step (slow)

The strong-injection step run at slow (schematic, loop bench settling mode,
coarse 20, fine 76) started the tank 162 degrees from the injection null.
Near half a period from the null the injection kick is small, so after the
28 pull-in periods the phase still moved 0.83 ps a period when the 10 ps
reference step came. The settling fit after the step then read the tail of
the pull-in as well and called the time constant longer than half the
record, and the bench stopped; tt and fast had settled to within 0.2 ps a
period.

Fix: the fit checks that the phase moves less than 0.3 ps a period over the
last four periods before the step and, where it does not, runs the record
again with the reference half a tank period later, which starts the tank
near the null. The check and the second start are in benches/loop/run.py
(fit_injection).
