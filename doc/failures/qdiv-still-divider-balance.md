# qdiv bench: the still divider rests at its balance point

The qdiv bench's first still-clock deck (oscillator held off, one charge
kick across the tank) read nothing for 0.5 ns: I and Q stayed at 0 V
differential while the ringing tank still clocked the divider with 0.96 V
peak to peak, and the divider's own oscillation then grew from the
simulator's rounding, reaching full swing only after 1 ns (design run at
tt, schematic, 3 ns). The same happens in silicon only without noise.

Cause: the netlist is balanced. Both latches start at their balance point
(I = Q = 0), and a clock that moves both sides alike cannot tip a latch
whose data input is zero; with nominal devices nothing else breaks the
balance, so the time to leave it depends on rounding, not on the circuit.

The driven decks showed it too: at slow the divider began to divide only
0.4 ns after the tank's kick (0.12 ns at tt), so the first window, from
0.6 ns, held start-up edges at 12.48 GHz (quarters summing to 360.6
degrees, lanes 0.84 degree off against 0.42 at 12.8 GHz; signoff sim of
the qdiv bench at slow, build/wip/output/qdiv_corners).

Fix: every deck of the qdiv and lane benches starts with a 20 ps, 1 mA
charge kick across I (DIVIDER_KICK), and the still-clock deck with no tank
kick: the divider leaves its balance at once, and the still divider runs at
its own frequency within 0.2 ns, so that deck is read from 0.4 to 1.0 ns.
The quarters are taken over whole cycles, first to last I rise.
