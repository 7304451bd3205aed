# inj bench: the step run's twin can't be dropped, nor its record shortened

In CI the inj bench's step run (fit.cir, strong, a 10 ps reference step
after 6 pull-in periods, 40 periods after it) runs beside a twin with no
step, and f_L comes from the step run's phase errors less the twin's. The
twin costs as much CPU as the step run (tt: 21 CPU minutes each in the make
plant run). Three ways to do without it, or with less of it, were tried on
the step and twin records of the make plant run at every corner
(schematic), read again with run.py's phase_record and injmeas's settling
fit (design scripts, not kept). The twin-based figures of those records
are 17.336 / 11.934 / 18.975 MHz (tt / slow / fast):

| way | tt | slow | fast |
|---|---|---|---|
| step run alone, the same fit | 16.544 MHz, -4.6 % | 13.153 MHz, +10.2 % | 16.613 MHz, -12.4 % |
| step run alone, fit with a linear drift | 16.806 MHz, -3.1 % | 11.060 MHz, -7.3 % | 18.203 MHz, -4.1 % |
| step run's drift from its last pre-step periods, taken out | 24.03 MHz, +39 % | no fit | 7.69 MHz, -59 % |
| twin kept, 31 periods after the step (3 constants at slow) | 17.115 MHz, -1.3 % | 11.157 MHz, -6.5 % | 18.886 MHz, -0.5 % |

Cause: with no step the locked phase keeps moving for the whole record as
the tank's swing settles from the start-up kick: at tt it rises 1 ps over
the 6 pull-in periods, turns near period 18 and then climbs 0.011 ps a
period to the end (period 46); at fast 0.017 ps a period at the end. A
linear drift added to the twin-based response moves f_L by 0.46 % for each
0.001 ps a period (tt), so a step run alone within 2 % needs the drift
under about 0.004 ps a period over the 40 periods after the step, which the
tank reaches only after the record's end at tt and fast; the pre-step
periods are the pull-in's tail and don't predict the later turn. A longer
pre-step span would cost more periods than the twin. A start in the locked
state needs an initial state in fit.cir, which is part of the cells' digest
and was not changed. The response is not one exponential (the phase
detector is a sine, and the step is large), so the fitted constant
shortens as the record lengthens; fewer periods after the step read f_L
lower, towards passing injection_bandwidth's maximum, and by 6.5 % at slow.

Kept: the twin and the 40 periods after the step. What CI saves is the
calibration and the tank fits, whose codes the step run now takes from the
committed characterisation (run.py step).
