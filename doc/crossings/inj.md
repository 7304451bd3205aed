# Injection blocks at the crossings

The inj bench's shortest deck, benches/inj/pulsegen.cir (pulsegen driving
injpair with its collectors on vdd and elflop's strobe inputs; strong, then
weak from 3.4 ns), run once outside CI by a design script with the kit's
corner libraries, on the schematic netlists of pulsegen and injpair as
committed (folders build/wip/pulsegen/runs/sch3/<case>). The script runs the
same deck with one change, a 0 V source in injpair's vss lead so that its
current can be read, and measures with the bench's own pulsegen_from_record.
The corners are from the same script, for comparison.

| case | tau ps | strong spacing ps | strong half-width ps | weak half-width ps | strobe centre ps (strong/weak) | pulsegen mA | injpair strong mA (code 1) | largest LV pair V | largest Vce V | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt 1.5 V 27 C | 42.37 | 40.74 | 0.84 | 5.08 | 2.55 / 4.33 | 4.631 | 1.800 | 1.201 | 1.045 | 56 |
| slow ss 1.425 V 105 C | 42.16 | 43.55 | 2.24 | 6.47 | 3.91 / 5.60 | 3.963 | 1.453 | 1.141 | 0.976 | 64 |
| fast ff 1.575 V -40 C | 43.88 | 41.85 | 1.39 | 5.57 | 1.95 / 3.72 | 4.489 | 1.854 | 1.261 | 1.057 | 91 |
| ss 1.425 V -40 C | 40.41 | 40.48 | 0.71 | 5.15 | 3.42 / 5.29 | 2.888 | 1.034 | 1.141 | 1.025 | 78 |
| ff 1.425 V 105 C | 41.08 | 39.70 | 0.32 | 4.30 | 2.37 / 4.03 | 5.199 | 2.078 | 1.141 | 0.975 | 60 |
| ss, hbt wcs, res and cap bcs, 1.425 V 105 C | 35.57 | 38.36 | 0.35 | 3.26 | 3.12 / 4.61 | 4.384 | 1.577 | 1.141 | 0.964 | 112 |
| ff, hbt bcs, res and cap wcs, 1.575 V -40 C | 53.72 | 51.18 | 6.06 | 11.08 | 2.77 / 4.88 | 3.324 | 1.405 | 1.261 | 1.028 | 60 |

Limits: tau 42 +- 3 ps; strong-mode dead band 0 to 3 ps half-width with
the spacing at least T0/2 = 39.06 ps (below it early and late overlap);
weak 2.5 to 8 ps; no LV device above 1.32 V across any two terminals;
pulsegen 5.0 mA and injpair 2.0 mA strong at tt (budget). The strobe centre
is the midpoint of the leading and trailing strobes against the pulse centre at
the pulse generator's pins (elflop's replicas add the injection pair's and
qdiv's delays after that).

Met at the three corners and at both temperature crossings. Missed at the
passive-against-transistor crossing, in both directions: tau 35.57 ps with
the spacing 0.7 ps under T0/2 (fast passives, slow transistors, hot), and
tau 53.72 ps with half-widths 6.06 and 11.08 ps (slow passives, fast
transistors, cold). The delay cells' RC follows rppd's +-10 % corner, and
their capacitors, held near threshold, are made to fall where the kit's
corners raise the resistance (ss) and rise where they lower it (ff); when
the passives and the transistors move apart the two add instead of
cancelling. The cell before this revision missed there too (same script,
build/wip/pulsegen/runs/base: tau 32.15 and 48.74 ps, half-widths 1.28 /
3.81 and 4.23 / 7.66 ps). A delay set by an on-chip resistor and capacitor
cannot hold 7 % against a 10 % resistor corner that moves apart from the
transistors without a trim; the case stands in signoff/pending
(pulsegen_tau_crossings).

The cell before this revision, same deck (schematic, build/wip/inj/pgc):
tau 43.53, 40.77, 40.90, 48.55, 38.96 ps and strong half-width 2.05, 3.82,
0.66, 4.70, 0.48 ps at tt, slow, fast, ss -40 C and ff 105 C; pulsegen
7.45 mA and injpair 2.10 mA at tt.

The strobe centre moved later with this revision: at tt 2.55 ps strong and
4.33 ps weak, against 1.72 and 0.80 ps before, so the weak band's centre
now sits 1.8 ps after the strong band's instead of 0.9 ps before it.
elflop's replicas were set with the earlier centres; the turn phases
measured on the tank (the inj bench's measure_turns) have not been run
with this cell, so whether the weak band still holds the injection null
is not shown.

The largest LV pair is the logic level on a switch gate in injpair (vdig);
the trim and delay capacitors, the converter pair and the enable shift are
HV devices. The largest Vce here is in pulsegen; injpair's off device on
the tank (collector at vdd plus the swing) is not in this deck.
