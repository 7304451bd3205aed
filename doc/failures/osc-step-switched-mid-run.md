# osc: a fine unit switched mid-run reads its step 2 to 12 % small

The osc bench read the fine step by switching one unit at 1.9 ns and
taking the frequency over 2.25 to 3.6 ns against 0.5 to 1.85 ns, less the
creep of a twin run with no switch. The unit's gates sit on the fx rails,
biased through 40 kohm from vfx behind 135 fF couplers; the charge the unit
takes moves the rails, which return over several nanoseconds (the same
effect as switching the whole bank mid-run, osc-band-switch-mid-run.md), so
the step was read before the rails had settled.

Static runs at code and code + 1 (no switch, both read over the same
window, so the swing's creep is the same in both) read the settled step:

| code | switched, less twin (CI run of dba03e4, tt) | static (build/wip/osc/new_tt, tt) |
|---|---|---|
| 0 -> 1 | -0.813 MHz | -0.832 MHz |
| 63 -> 64 | -0.689 MHz | -0.741 MHz |
| 127 -> 128 | -0.598 MHz | -0.677 MHz |

Both are schematic runs of the band holding 12.8 GHz (coarse 35, amp code
1); the static runs carry div8buf and cml2cmos of the divider revision,
which load the tank a little differently. At coarse 35, fine 63 to 64,
static runs of 3.6 ns read -0.763 MHz over 0.5 to 1.85 ns, -0.758 MHz over
0.5 to 3.55 ns and -0.756 MHz over 2.2 to 3.55 ns (build/wip/osc/stepchk,
cells of the same working tree): the static step does not depend on the
window. The loop's tank fit, from static runs, read -0.756 MHz at fine 47.

At slow the static pairs still differ by up to 3 MHz over 0.4 to 0.75 ns
(0 -> 1: -3.10 MHz there, then -0.90, -0.79, -0.77 MHz in the next 0.35 ns
windows; build/wip/osc/new_slow, read again from its waveforms), while
elflop's converters settle one way or the other in some runs and not in
others; from 0.85 ns on, the pairs agree within 0.05 MHz from window to
window. Read over 0.85 to 1.9 ns, the steps are -0.829, -0.746, -0.675 MHz
at tt and -0.792, -0.685, -0.641 MHz at slow (the same runs).

Fix: the bench reads every step from static runs, over 0.85 to 2.15 ns. The rows that take the
step (fine_step_max, fine_step_weak, and load_shift in steps) now judge the
settled step.
