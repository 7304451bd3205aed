# pulsegen: strobe spacing wider than the pulse at slow

The strobe gates copy the NOR's opening and closing edges, but only the NOR
drives an injection pair: at slow its output does not settle within the
pulse (0.21 V of its 0.33 V swing), so the pulse's zero crossings draw in
while the strobes, held for half a reference period, do not. In the design
runs at low current (build/wip/pulsegen/runs/z4, schematic) the strong
spacing read 41.0 ps at tt and 44.9 ps at slow for a tau of 40.2 and
40.0 ps: the dead band half-width went from 1.0 to 2.9 ps, and nothing
else in the gates tracked it.

Fix: the gates compare against their own reference, mid_gate, 10 mV below
the NOR's mid level (100 ohm under it in the same branch, its own MIM).
The lead strobe then rises later and the trail strobe earlier by a fixed
voltage on the edge, which is more time where the edges are slower, so
the spacing narrows most at slow. Same deck: spacing 40.74, 43.55,
41.85 ps at tt, slow, fast (half-width 0.84, 2.24, 1.39 ps), and 40.48,
39.70 ps at both temperature crossings (schematic,
build/wip/pulsegen/runs/sch3).
