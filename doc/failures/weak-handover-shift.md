# Hand-over: weak injection and the code strong acquisition leaves

The logic acquires with strong injection and raises inj_weak at the fine
code where strong acquisition stopped, where the strong lock phase sits at
elflop's strong turn. If the tank's free-running frequency under weak
injection differs from the one under strong by more than the weak lock
range can take there, weak injection slips, the slip hands back to strong
acquisition, and lock never completes.

## Cause

On the injpair before its revision the weak free-running frequency lay
several MHz above the strong one at the same code (the make plant run of
513099a held no measure of it); adler.py's free shifts on that cell (design run at tt, build/wip/h2/base_tt, schematic) read +9.0 MHz,
+6.9 of it the pair's idle capacitance (the tail sits in one tank-side
device between pulses, its charge following its current), +2.0 the
conducting part. The cause and the cell's fix are in
injpair-strength-step.md.

## The bench that shows it

The inj bench's hand-over deck (benches/loop/handover.py) holds strong
injection at that code on transistors (adler.cir: the tank, every chip
load, pulsegen, injpair, the reference through kit inverters), raises
inj_weak after 20 strong pulses and reads the weak free-running detuning
Delta_w from the tank's phase over the next pulses by Adler's relation,
with the weak f_L and weak null of the corner's characterisation; the row
handover_hold asks |Delta_w| / f_L,w <= 0.8.

On the cell before the revision (design runs of the handover_deck branch,
build/wip/handover_deck/<corner>20, schematic, on the turns of the make
plant run of 513099a, which read late by the turn runs' reference error):
ratio 0.679 at tt, 2.627 at fast, slow refused.

The first runs on the revised cell read the turns section's null, which
the turn runs' reference fix had moved to the reference-edge frame (about
125 ps), and refused every corner ("weak null not within half a period");
the deck now takes both nulls from adler.py's section, in its own frame
(tank crossing after the pulse centre), with a test on the committed
files.

## After the injpair revision

Make plant run of 053366f, design runs of 1c423fe (signoff sim,
build/wip/design/verify/inj2_<corner>, schematic):

| corner | weak step | code | Delta_w | f_L,w | ratio |
|---|---|---|---|---|---|
| tt | +0.257 MHz | 59 | +2.204 MHz | 2.994 MHz | 0.736, met |
| slow | +0.666 MHz | 81 | (+1.762 MHz) | 2.879 MHz | refused: the strong part still drifts 1.227 MHz over its last 4 pulses (bound 1.0) |
| fast | -0.119 MHz | 56 | -6.957 MHz | 2.979 MHz | 2.335, missed |

The step is mended at every corner. At fast what is left is the strong
turns, +2.70 / +3.87 ps after the strong null (inj_turn_phases): strong
acquisition stops with the tank about 6 MHz off, past f_L,w. At slow the
strong f_L (8.97 MHz) is the least, and 20 strong pulses do not settle the
strong part within the deck's bound.

Fix left: the strobes centred on each null (finding P8,
pulsegen_strobe_centre); at slow, more strong pulses before inj_weak.

Both were then made: the strobe revision
(doc/failures/strobes-off-null-over-corners.md) and 32 strong pulses in
the deck. In the CI run of 065799e (schematic) the deck reads 0.692 /
0.914 / 0.737 f_L,w at tt / slow / fast. Weak injection holds at every
corner, but slow misses the 0.8 margin (handover_hold).
