# Hand-over: weak injection and the code strong acquisition leaves

The logic acquires with strong injection and raises inj_weak at the fine
code where strong acquisition stopped, where the strong lock phase sits
at elflop's strong turn. The inj bench's hand-over deck
(benches/loop/handover.py) holds strong injection at that code on
transistors (adler.cir: the tank, every chip load, pulsegen, injpair, the
reference through kit inverters), raises inj_weak after 20 strong pulses
and reads the weak free-running detuning Delta_w from the tank's phase over
the next 30 pulses by Adler's relation, with the weak f_L and weak null of
the corner's characterisation.

Design runs of the deck (schematic, handover_deck branch, one job each;
slow and fast on corner headers written for the runs, not signoff's):

| corner | code | strong part (crossing after the pulse centre) | Delta_w | f_L,w | ratio | run |
|---|---|---|---|---|---|---|
| tt | 73 | 23.40 ps, predicted 23.34 | -1.913 MHz | 2.819 MHz | 0.679 | build/wip/handover_deck/tt20 |
| slow | 90 | 31.84 ps, predicted 27.12: refused | (-1.227 MHz) | 3.322 MHz | (0.369) | build/wip/handover_deck/slow20 |
| fast | 63 | 24.91 ps, predicted 26.31 | -8.869 MHz | 3.376 MHz | 2.627 | build/wip/handover_deck/fast20 |

The weak free-running frequency at the code lies +5.8 / +8.3 / +2.3 MHz
above the strong one (Delta_w less the predicted Delta_s; at fast the strong
part sat 1.4 ps early of the prediction, so less there): injpair's idle
capacitance follows its tail.

Cause: the characterisation's strong turns lie 5.56 / 12.38 / 8.22 ps after
the strong null, so strong acquisition stops with the tank running slow,
Delta_s = -f_L,s sin(2 pi f0 offset) = -7.7 / -9.5 / -11.2 MHz. The weak
shift then brings the tank back within f_L,w at tt and slow and not at
fast, where the crossing moves 19.35 ps later over the 30 weak pulses,
0.63 ps a period, just short of a quarter period. The outcome hangs on where the strong turn sits: those turns read
late by the turn runs' reference error (4.1 / 8.4 / 2.5 ps; the pending
row inj_turn_phases), and with turns that much earlier the same figures put
Delta_w at +3.7 / +4.7 / -5.8 MHz, 1.32 / 1.42 / 1.71 f_L,w (an estimate
from the rows above, not run). With the strong band centred on its null
(finding P8) the shift alone decides: 2.1 / 2.5 / 0.7 f_L,w.

At slow the code's strong detuning lies about 1.5 MHz below the tank
curve's (fit.cir at the characterisation's codes): the strong part settles
4.7 ps later than predicted and the deck refuses the run. 12 strong pulses
were tried first: the slow strong part still drifted 2.3 to 3.1 MHz
(build/wip/handover_deck/slow, slow_c88, the latter at code 88), hence 20.

Fix: not made. Either injpair's idle capacitance held the same in both
strengths (a cell change), or the logic's hand-over moving the fine code
by the measured shift at the corner; either way the strong turns centred
on the strong null first (pulsegen_strobe_centre).
