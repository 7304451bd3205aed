# Model agreement at slow: Adler's current read at one phase

model_agreement missed at slow by 42.71 %: transistors 12.701 ns against
the model's 18.127 ns at Adler's 10.647 MHz and +17.6 deg (loop bench's
figure, recomputed from the committed characterisation; tt 0.45 %, fast
7.10 %).

Runs read: the make plant run's Adler runs (probe, strong) and the step run
with its twin at each corner (schematic, build/plant/<corner>/inj), and one
design run: adler.cir's slow strong run with fit.cir's 10 ps reference step
after 6 periods, collector currents and the pair's bases saved (schematic,
build/wip/agree/step_slow, 363 s CPU; inj_weak rose in period 11, as the
deck kept the strong run's weak_at, so periods 0 to 10 are used). Design
scripts, not kept.

Causes, at slow:

1. Adler's window lies in the pull-in. The probe puts the first pulse's
   crossing 11.42 ps after the pulse centre; the twin settles at 18.80 ps
   after 46 periods (tt 1.3 ps and fast 1.1 ps from it). The window,
   periods 6 to 10, reads 16.2 to 17.6 ps, still moving 0.3 ps a period,
   and the current's angle turns with the phase (4.8 deg a ps, the tank's
   4.6): 20.3 to 15.2 deg, reported as 17.6 deg.
2. The current at f0 is not one current turning with the phase. Taken per
   reference period over 15 periods (pull-in, 15 to 44 deg; after the step,
   52 to 72 deg), it fits, in MHz of f_L, as a part locked to the
   reference, 12.35 MHz, plus a part that keeps its angle to the swing,
   -2.25 MHz in phase and +2.34 MHz in quadrature: rms 0.12 MHz, against
   0.74 MHz for one turning current (11.64 MHz). The second part is the
   pair's admittance while it conducts; adler.py takes off only the
   admittance between the pulses. At the settled phase the whole current
   reads 10.10 MHz and 6.4 deg; the locked part sits at -5.7 deg.
3. The tank follows Adler's relation, and the pair does not saturate. Over
   the four periods after the step the phase moved 0.734, 0.758, 0.767 and
   0.758 ps a period beyond the twin's; Adler's relation on the measured
   extra quadrature current gives 0.905, 0.863, 0.815 and 0.761 ps. The
   pair's bases reach 1.33 V, its base-collector voltage 0.37 V at most
   during the pulses.

The model on the locked part: 12.35 MHz at -5.7 deg reads 12.637 ns
(0.5 %); at the locked part's angle when the step comes (+6.2 deg, the twin
at 16.23 ps) 13.502 ns (6.3 %); at the angle from the tank curve with the
constant's quadrature counted as detuning, asin((0.04 - 2.34) / 12.35) =
-10.7 deg, 12.479 ns (1.7 %).

Not taken: the lock phase from the tank curve with Adler's whole current
(asin(detuning / f_L): -0.87, +0.21, -0.03 deg) reads 5.35, 20.08 and
9.61 % at tt, slow and fast, the constant left in f_L.

Fix, not made in this revision (adler.py and adler.cir enter the cells'
digest, and the characterisation is not made again): Adler's strong run
read per reference period over a span of phase (its first pulse about
70 deg from the crest), its current fitted as a locked part and a
constant; f_L and the lock phase from the locked part at the settled
phase, the constant's quadrature in the detuning. tt and fast are not yet
read over a span (their windows cover 1 ps); their probe periods, the
first two of the injection, were not used, since slow's probe periods lie
2.7 MHz in phase and 7.9 MHz in quadrature off slow's fit. model/step.py's
figures are unchanged; its docstring says which current f_L and the lock
phase belong to.
