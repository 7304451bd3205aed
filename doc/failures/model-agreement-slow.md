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

Fix (benches/loop/adler.py; the characterisation's "adler" sections
written again from its runs, digest, codes and fits untouched). Each
strength's run sweeps a span of phase: the strong run's first pulse 65 deg
of the tank after the probe's crest, on the side fit.cir's step moves it
to, then the pull-in, 20 periods, all fitted; the weak run's 100 deg before
it, 30 periods, the last 20 fitted (the weak tail settles over the first
10). Per reference period the swing and the current at f0 (the idle
admittance, fitted between the pulses, taken off) are fitted as

  I_k = A + Y V_k + Z conj(V_k)

A locked to the reference, Y the pair's admittance while it conducts, Z
that admittance mixed by the pulses' 2 f0 component. With A and Y alone
the misfit was bowed, 1.05 / 2.28 / 0.74 % of A at tt / slow / fast, and A
moved 7 to 12 % with the periods taken; with Z, 0.23 / 0.61 / 0.15 %, and
A within 2 % whether the fit starts at period 0, 1 or 2. f_L = |A| / (4 pi
C V); the lock phase is A's angle at the settled phase, where the drift a
period, fitted against the whole current's quadrature (Adler's relation:
1.15 / 1.27 / 1.06 times its slope), is zero. Refused: a span under 40 deg
(fast's strong run read from period 2 spans 34.7 deg, A then moves 12 %),
a misfit over 1 % of A, a drift slope outside 0.5 to 2 times Adler's, a
strong run whose tank count is not 16 every period. The third part was
taken on the misfit; its agreement at tt and slow had been computed before
the strong fit was set to start at period 0, which was done because fast's
span from period 2 was 34.7 deg.

Runs (schematic, the characterisation's codes, amp code and weak_sel;
probe, strong and weak at each corner, one thread each; build/wip/adler2):
CPU strong 565 / 415 / 482 s, weak 767 / 741 / 676 s.

| corner | strong f_L | lock phase | admittance, detuning | mixing | model | model_error_pct |
|---|---|---|---|---|---|---|
| tt   | 18.061 MHz | +1.6 deg | 9.6 uS, -1.36 MHz  | 2.44 MHz | 8.664 ns vs 8.540 | 1.45 |
| slow | 12.164 MHz | -7.5 deg | 32.8 uS, -3.32 MHz | 2.36 MHz | 12.778 ns vs 12.701 | 0.60 |
| fast | 18.449 MHz | +6.1 deg | -3.1 uS, -0.90 MHz | 2.83 MHz | 8.711 ns vs 7.746 | 12.46 |

model_error_pct computed by benches/loop/run.py's print_model_agreement on
the written characterisation (digest checked). With A and Y alone on the
same periods: 20.45 / 14.25 / 23.30 MHz, 4.04 / 9.18 / 8.31 % (slow's
misfit 2.28 %). Fast's figure is the least settled: its span is the
smallest (48.5 deg), and fits over 20 to 41 deg gave A from 16.3 to
18.5 MHz.

Weak f_L (A of the weak run): 3.778 / 3.487 / 3.924 MHz (it was 2.96 /
2.49 / 2.92 from the whole current in one window), above the logic's weak
table's 2.7 to 3.3 MHz at every corner. At tt and slow the weak run does
not hold at the strong's code: the pair's idle capacitance fitted in the
weak run is 0.56 / 0.66 / 0.44 fF under the strong run's (5.8 / 6.8 /
4.5 MHz of the tank), and at tt and slow the drift stays at 0.98 and
2.04 deg a period at least over a turn; the weak lock phase there is read
at the run's last period ("held" 0). Fast holds, at +50 deg.
