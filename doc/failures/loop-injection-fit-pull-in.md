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

Second fix, after the records of the whole sign-off run of commit 2d08a0a
were read again (build/wip/design/pullin.py on its inj and loop folders):
the settled phase error was 18.9 to 19.6 ps at every corner, a quarter
tank period, where the pulse sits on the tank's crest and pushes no phase;
the first pulse had landed 25 ps (tt), 41 ps (slow) and -12 ps (fast) from
there. And after the pull-in the tank's swing still settles (1.21 V falling
to 1.15 V and back to 1.18 V differential at tt), which moves the locked
phase by about 4 ps over 30 periods, so a step fitted alone reads that
drift too: the tt figure of that run, f_L 16.46 MHz, came from a step whose
settled value was still moving.

Now a probe run of two reference periods reads the first pulse's phase
error and the reference is moved so that the first pulse lands on the
crest (crest_start, crest_shift). The step
run has a twin with the reference held on its first phase, run beside it,
and the settling constant is fitted to the step run's phase errors less
the twin's, period by period (step_response), which leaves the step
response alone. The half-period second start is gone; a failed run is made
once more a sixteenth of a period later. The pull-in before the step is
six periods, and the twin takes its tail out as well; 26 periods follow the
step, two settling constants down to an f_L of 9.4 MHz.
