# Model agreement after the injpair revision: the mixing part's slope

The make plant run of 053366f (the revised injpair: two slices, a dummy
pair on tn, cross-connected neutralisers) read model_error_pct 23.95 /
62.08 / 1.52 % at tt / slow / fast against the 20 % limit. The model's step
(model/step.py) took Adler's sine alone, at the strong f_L of adler.py's
locked part |A| (16.600 / 8.972 / 23.901 MHz), against the step run's
settling (fit.cir; its own f_L 18.086 / 11.456 / 21.731 MHz). Before the
revision (make plant run of 513099a): |A| 18.061 / 12.164 / 18.449 MHz
against 17.336 / 11.934 / 18.975, 1.94 / 0.26 / 11.29 %.

## Cause (schematic, strong runs of the make plant run of 053366f)

adler.py fits injpair's current a period as I = A + Y V + Z conj(V). The
tank's pull is q(theta) = Im(I / V) / (4 pi C): A gives Adler's sine, Y a
constant, and Z a second harmonic Im(Z exp(-2j theta)) / (4 pi C) whose
slope adds to A's at the lock point. The model left Z out.

Read again with adler.py's own functions (read_record, pulse_centres,
window_idle, period_phasors, split_current, settle) from the strong run
folders adler/adler_strong_* under build/plant/<corner>/inj/spec/inj/<corner>
(copies in the branch's build/wip/modelagree/plant_053366f; nothing
simulated). C 618.4 fF a side, slopes in MHz a rad at the settled phase:

| corner | A (uA) | Z (uS) | Z over the settled swing / 4 pi C | slope of A | slope of Z | whole | step run f_L |
|---|---|---|---|---|---|---|---|
| tt   | -39.70-37.05j | 7.29-23.24j | -3.134-0.046j MHz | 16.334 | +6.268 | 22.602 | 18.086 |
| slow | -27.23-18.93j | 1.78-20.00j | -2.571+0.261j MHz | 8.639 | +5.142 | 13.782 | 11.456 |
| fast | -60.98-37.90j | 0.27-19.53j | -2.497-0.282j MHz | 23.515 | +4.995 | 28.510 | 21.731 |

The mixing part adds 4.99 to 6.27 MHz a rad at every corner. The small-
signal whole slope overshoots the step run's f_L by 25 / 20 / 31 %; A alone
misses it by -10 / -25 / +8 %. A 10 ps step is 46 deg, so the step run's
settling is large-signal: the second harmonic's slope falls away from the
lock point faster than the sine's.

On the strong adler run's own pull-in (65 deg after the crest, its first
angle the start), a recursion on the whole pull (Adler's slope, the swing
amplitude fitted against angle as settle does) tracks the run's swing angle
within 1.34 deg over its 20 periods at tt and 1.24 deg at fast; A alone
misses by up to 6.19 deg (tt) and 3.89 deg (fast) over the first 12. At
slow both lag (whole pull 6.29, A alone 13.65 deg at most over the first
12 periods): there the drift a period is 1.50
times Adler's slope for the same quadrature (1.13 tt, 1.06 fast), which
neither form of the model takes.

The hypothesis held in part: the mixing part is a real part of the
restoring force and leaving it out is what moved tt and slow. Whether the
old cell's agreement was a cancellation could not be checked: no run
folders of 513099a are on this machine, and its committed characterisation
keeps only |Z| (2.44 / 2.36 / 2.83 MHz), not its angle.

## Fix

adler.py keeps the three parts as complex numbers against the swing at the
settled phase (locked_re/im, admittance_re/im, mixing_re/im); model/step.py's
injection_step takes the mixing part M = Z exp(-2j theta_s) / (4 pi C) and
runs its large-signal recursion on the whole pull f_L sin(theta) +
Im(M exp(-2j (theta - lock_phase))), from the same start as the transistor
step (M = 0 is the sine, point for point); benches/loop/run.py's
model_prediction gives it adler.py's M and refuses a strength without it.
Nothing is taken from the step run.

The corners' adler sections were written again by `adler.py --replay
--into` on copies of the committed characterisations (every other section
and every existing adler key byte-identical; the section now holds all of
adler.py's keys and no "about"). model_error_pct from them
(print_model_agreement, no simulation):

| corner | step run tau | model, sine alone | model, whole pull | before | after |
|---|---|---|---|---|---|
| tt   | 8.159 ns  | 10.113 ns | 7.274 ns  | 23.95 | 10.84 |
| slow | 13.258 ns | 21.488 ns | 13.410 ns | 62.08 | 1.15 |
| fast | 6.679 ns  | 6.781 ns  | 5.525 ns  | 1.52  | 17.28 |

Left: fast sits at 17.28 %, within 3 points of the limit, and the model
runs faster than the transistors at tt and fast. With the measured drift
slope in place of Adler's the figures were 22.07 / 35.95 / 22.80 %, so it is
not used. With the swing amplitude varied with the angle: 10.08 / 2.38 /
16.54 % (not used: the model keeps one amplitude). A make plant run on the
merged tree writes the new keys from its own runs; these figures come from
the replay of 053366f's.
