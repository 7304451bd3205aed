# pulsegen: delay cells follow the rppd corner

With HV MOS gate capacitors in full inversion the two delay cells are an
rppd RC: +10 % resistance at res_wcs and the HBT corner gave a delay chain
16 % longer at slow and 9 % shorter at fast than at tt (design runs of
benches/inj/pulsegen.cir, schematic, build/wip/pulsegen/runs/base and v5).
The NOR's shrinking of an unsettled pulse hid it in tau at slow (43.5,
40.8, 40.9 ps at tt, slow, fast) but not in the strobe spacing, which does
not shrink (strong dead band 3.82 ps at slow), nor at ss -40 C (48.55 ps),
where the NOR's edges are fast again.

Fix: the capacitors' channel sits on vx = 0.37 vdd from an rppd divider
(25 uA, decoupled by a MIM), so that each capacitor works near its
threshold. Its value then falls where the kit's corners raise Vth (ss,
cold, low supply) and rises where they lower it (ff), against the rppd
corner that moves with them: in an AC design run at 10 GHz
(build/wip/pulsegen/cv), a 10.4 um capacitor with its gate at 1.3 V and
its channel at 0.5 V reads 19.4 fF at tt, 17.0 at slow and 22.4 at fast. Same deck: tau
42.37, 42.16, 43.88 ps at tt, slow, fast and 40.41, 41.08 ps at both
temperature crossings (schematic,
build/wip/pulsegen/runs/sch3).

Left: the compensation needs the passives and the transistors at the same
corner. With rppd slow and the transistors fast (cold) tau reads 53.72 ps,
and 35.57 ps the other way; the cell before this fix missed there as well
(48.74 and 32.15 ps). That case needs a trimmed delay (signoff/pending).
