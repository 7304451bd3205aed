# elflop and pulsegen: the strong turns moved 4.8 ps late from tt to fast

With injpair's strength step mended, the make plant run of 053366f
(schematic) read elflop's strong band centred -1.51 / +1.07 / +3.28 ps
about the strong null at tt / slow / fast, and the weak band +4.87 / +5.55 /
+8.68 ps about the weak null. At fast strong acquisition then left the tank
about 6 MHz off (f_L,s 23.9 MHz), past the weak lock range of 2.98 MHz, and
the hand-over deck read 2.335 f_L,w (handover_hold).

## Where the time went (tt and fast, schematic)

A short deck (build/wip/design/p8probe: the turn run's deck, 6 ns,
strong, every edge read after the reference edge) put the strobes and the
pulse against each other. Against the pulse centre, which the strong null
follows within 0.16 ps over the corners (20.75 / 20.69 / 20.59 ps after
it), elflop's leading replica output sat -8.57 / -6.81 / -10.84 ps and its
clock gate -3.31 / -2.82 / -2.64 ps: the clock level shift (4.3 kohm
bypassed by a 5 um MIM into 13 um of clock gates a side) took 5.25 ps at tt
and 8.21 ps at fast. The MIM was about 1.5 times the gate load, so the
edge passed in part and the rest followed the resistor's slow tail, a
share that moved with the corner. qdiv's delay from the tank's crossing to
its output is 11.0 / 14.3 / 9.0 ps, and the latch's sampling instant
against its clock crossing moved about +2.3 ps from tt to fast by the same
reckoning (read from the turns, not measured by itself).

## Runs (make plant's turn decks re-run with edited cells, build/wip/design/p8)

Each step re-ran the six turn decks of the make plant run of 053366f with
the cells edited and read the turns against that run's nulls
(benches/inj/run.py strength_turns). Strong centres at tt / slow / fast,
ps, 14-code drift unless said:

| step | change | strong | weak |
|---|---|---|---|
| A | the level shift's MIM 5 to 12 um (about 9 times the gates) | -5.80 / -5.75 / -3.75 | 0.00 / -0.74 / +1.58 |
| B | A, MC7/MC8 9 um, MC11/MC12 strong-only 4.5 um, 6.6 fF on the leading and 15 fF on the trailing replica | +1.60 / +3.41 / +3.79 | +1.55 / +1.64 / +2.71 |
| D | B without the leading replica's MIM and without MC11/MC12 | -2.12 / -1.16 / +0.30 | -0.58 / -1.28 / +0.41 |
| E2, E | D, MC7/MC8 9.9 and 10.1 um, MC11/MC12 1.4 and 1.7 um | E: -0.54 / +0.57 / +1.48 | E: -0.57 / -0.71 / +0.97 |
| F | D, MC7/MC8 9.5 um, MC11/MC12 0.9 um | -1.59 / -0.01 / +0.89 | -0.57 / -0.70 / +0.42 |
| F, 7 codes | as F, the drift at 0.55 ps a period | -1.37 / -0.52 / +1.00 | -0.82 / -1.10 / +0.60 |

A gave the level shift's delay as -0.26 / +0.17 ps at tt / fast (was 5.25
/ 8.21) and cut the strong spread over the corners from 4.8 to 2.0 ps.
The trims then set each strength's place: MC7/MC8 (in while strong) hold
the strong lead late of the weak, the trailing replica's MIM moves both
late turns, MC11/MC12 (now in while strong, were weak-only) the strong
trail. The weak null lies 2.7 to 4.1 ps before the strong, so the weak
band sits that much earlier; its half-width is 2.39 / 4.29 / 2.62 ps.

At 1.1 ps a period the turn runs read each turn to about 1 ps (E2 and F
read the same tt late turn at MC11/MC12 0.9 and 1.4 um apart by 1.05 ps),
which at fast is 2 MHz of strong detuning; the turn runs now drift 7 codes
(0.55 ps a period) for 78 periods.

Tried in the short deck only: the strobe gates with the NOR's resistor and
tail (375 ohm, 0.8 mA, the architecture's replica; their loads stay
elflop's, not injpair's) moved the strobes against the pulse but left the
slow corner's wider strobe spacing (4.65 ps more than tt's, 4.1 before);
not taken.

## After make plant (schematic, the make plant runs of f90c7be and 6376a85)

make plant on F read the strong turns -0.80 / -2.25 ps (tt), -1.66 / +1.13
(slow) and +1.28 / +0.19 (fast) about the strong null, centres -1.52 /
-0.26 / +0.74 ps, and the weak centres -1.04 / -0.86 / +0.53 ps (half-widths
2.15 / 4.28 / 2.63 ps). The settling run locked at every corner and the
hand-over deck read 0.762 (tt) and 0.618 (fast) f_L,w after 20 strong
pulses; the slow deck was refused (its strong part still drifting 1.13
MHz). With 32 strong pulses it reads 0.692 / 0.914 / 0.737. The logic bench then failed at tt only: strong
acquisition stops with the tank about 2.0 MHz off (-1.52 ps at f_L,s 16.5
MHz), the weak tracker walks about 4 codes, and the lock detector's 64
cycles without the null run out before it ends (MODE_LOST, strong again).

G, MC11/MC12 0.9 to 2 um, moved the strong late turn 1.0 ps later at tt and
1.1 ps at fast (centres -1.04 / +0.18 / +1.31 ps, the fast band with no
width). tt then locked in every sweep run, but fast failed in the same way
(+1.31 ps at f_L,s 23.8 MHz, about 2.5 MHz off): 29 of 387 logic sweep runs
and 14 of 195 lock-time runs, the settling run leaving its lock window at
1842 ns, and the hand-over deck at 1.054 f_L,w at fast (0.417 at tt, 0.913
at slow). F was kept.

The strong centre's spread from tt to fast, 2.3 to 2.4 ps in both F and G,
is larger than trims on one corner can share: placing it so that the
strong detuning is the same at tt and fast leaves about 1.8 MHz at both,
between F's fast (1.4 MHz, locks) and tt (2.0 MHz, walks).

## What is left

The latch's own sampling delay over the corners is not mended; strobes
that track it would need elflop's clocking in the same devices as qdiv's
data path. Left open with F: lock_time and logic_bench at tt (the weak
tracker's walk against the lock detector's 64 cycles) and handover_hold at
slow (0.914, with 32 strong pulses; tt 0.692, fast 0.737). At slow the
weak detuning lies 2.39 MHz from the predicted strong detuning, against
-0.02 and -0.71 MHz at tt and fast: the deck's tank under weak injection
runs about 1.7 MHz faster than the characterisation's tank curve and weak
step give; not examined. The figures of the kept cells: the datasheet and
signoff/pending.
