# pulsegen: strobes spaced wider than the pulse, strong dead band 3 to 9 ps

The first pulse generator took the leading strobe from the buffer of the
reference and the trail strobe from the buffer of the delay line, and formed
the pulse from the same two signals in a single-level NOR. The NOR's opening
edge is an RC rise and its closing edge a pull-down, so the pulse came out
shorter than the strobe spacing by a corner-dependent amount. In a design run
of the pulse generator driving injpair and elflop's strobe inputs
(build/wip/inj/pg, schematic), tau read 42.3, 40.7 and 40.7 ps at tt, slow
and fast while the strobes were 50.6, 57.5 and 45.7 ps apart: a strong-mode
dead band of 5.8, 9.2 and 3.3 ps half-width against 0 to 3 ps.

Fix: the strobes come from two strobe gates that copy the NOR at half
current (lead: the opening input, the others held off; trail: the closing
input, outputs crossed), so they carry the NOR's own edge delays and swing
fully. The trail gate runs at 1.2 mA into 250 ohm, since a pull-down edge
is faster per unit current than the NOR's. Same run with the fix: tau 43.5,
40.8, 40.9 ps; strong spacing 43.2, 46.7, 40.4 ps (half-width 2.0, 3.8,
0.7 ps). The slow corner stays 0.8 ps over the 3 ps bound (signoff/pending).
