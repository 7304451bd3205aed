# div8buf: the pass pair's Miller charge on one side moved the tank

With the pass and park pair, opening div8buf's gate still moved the tank
0.754, 0.809 and 0.566 fine steps at tt, slow and fast (osc bench in the
make plant run, schematic), against half a step. The osc bench's two
loading decks at one code, run again on their own (tt, coarse 35, fine 63,
amp code 1), read 0.6255 MHz as make plant's; with div8buf's tail on its
own copy of the bias cell they read 0.614 MHz, so the shared nbias line
carries 2 % of it (design runs build/wip/loadshift/runs/tt_base, tt_sep).

Cause, from div8buf alone with the tank's swing (0.41 V a side, 12.8 GHz)
held on tp and tn by sources and the fundamental current read at each
line (an admittance analysis, not a bench): opening the gate takes 30.9 aF
of differential capacitance off the tank at tt (30.2 at slow, 23.0 at
fast); with the coil's 0.5 nH, 0.6255 MHz is 30.2 aF, so div8buf's own load
is the whole shift. It is nearly all on tp: 116.7 aF single-ended on tp
against 6.9 on tn. The node is a_n, Q1's collector: its swing falls from
178 to 151 mV when the gate opens; a_p's stays at 178 mV. The park pair's
collectors both sit on o_p, so with the pass pair on, a_n carries the Cbc
of Q4 and Q6 with Miller factor 1 + A and a_p carries Q3's 1 + A and Q5's
1 - A: a_n alone gains 2 A Cbc, its pole drops, and Q1's Miller load on
bp, and through the 54 fF coupling on tp, falls. With the park collectors
on vdd (a diagnostic cell only, the park would not hold) the change is
66.7 aF on each side: each side's pass device gives A Cbc.

Fix: a neutralizer from a_n to o_n, in phase with a_n when the gate is
open, near 2 Cbc, takes the A terms out. Two npn13G2 with base and emitter
tied did it (admittance change 6.3 / 9.4 / 2.4 aF at tt / slow / fast; the
loading decks 0.125 / 0.264 / 0.031 steps, runs/<corner>_n1), but in the
div8 bench on one slow mismatch sample (12) the operating point failed
where the committed cell's converged; the kept neutralizer is a MIM of
1.5 um square, 3.6 fF. What is left is even on both sides: the gate stage's
tail runs 0.86 mA open and 0.67 mA parked (tail node 0.32 V against 0.18 V,
the tail units near triode parked), and the switching pair's charge on a_p
and a_n follows its current.

The pass switch went from 8 to 16 um: at 8 um the tail node sat low enough
with the gate open that the park pair took about 15 % of the tail, which
left a 50 mV offset on div8buf's output, positive peaks near 0.11 V at
slow, and a cycle lost in mismatch samples at slow 14.0 GHz (samples 2, 3
and 5 with 6 tail units, sample 3 with 8 units and the npn neutralizer;
the window's first cycle in samples 2 and 3). At 16 um the offset is 11 mV at tt and 13 mV at slow.
The gate stage then went from 8 units into 400 ohm to 6 units into 530 ohm,
the same 0.32 V; 5 units into 630 ohm (with the bias divider at half its
current) missed a cycle at slow 14.0 GHz and is not kept.

Result (schematic): the loading decks read 0.1186 / 0.1950 / 0.0613 MHz,
0.143 / 0.262 / 0.069 steps at tt / slow / fast on make plant's fine steps
(runs/<corner>_m15). div8buf draws 1.087 mA shut and 1.338 mA open at tt
(from 1.219 and 1.525), 0.867 / 1.125 at slow, 1.125 / 1.333 at fast (div8
bench); the 1.0 mA budget at tt is still missed by 0.09 mA. The div8 bench
divides at slow 14.0 and 12.48 GHz and at tt and fast 14.0 GHz (28 cycles,
state error 0, no stage fault; nom/m15_*), and in 11 of 12 slow mismatch
samples at 14.0 GHz (1 to 7 and 9 to 12); in sample 8 its operating point
failed (gmin and source stepping, at div8buf's input device), which it does
not with the neutralizer left out. Not run: the chained counter bench, the
whole osc bench and tt and fast mismatch samples.
