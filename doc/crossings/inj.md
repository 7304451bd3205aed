# Injection blocks at the crossings

The inj bench's shortest deck, benches/inj/pulsegen.cir (pulsegen driving
injpair with its collectors on vdd and elflop's strobe inputs; strong, then
weak from 3.4 ns), run once outside CI by a design script with the kit's
corner libraries (schematic; folders build/wip/inj/pgc/<corner>). The
corners are from the same script, for comparison. The passive-against-
transistor crossing (res and cap at the opposite corners) was not run.

| case | tau ps | strong spacing ps | strong half-width ps | weak half-width ps | strobe centre ps (strong/weak) | pulsegen mA | largest LV pair V | largest Vce V | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| tt 1.5 V 27 C | 43.53 | 43.16 | 2.05 | 4.97 | 1.72 / 0.80 | 7.45 | 1.201 | 1.075 | 70 |
| slow ss 1.425 V 105 C | 40.77 | 46.71 | 3.82 | 6.75 | 2.43 / 1.48 | 6.37 | 1.141 | 1.011 | 105 |
| fast ff 1.575 V -40 C | 40.90 | 40.37 | 0.66 | 3.56 | 1.49 / 0.58 | 7.21 | 1.261 | 1.079 | 103 |
| ss 1.425 V -40 C | 48.55 | 48.45 | 4.70 | 7.74 | 2.02 / 1.11 | 4.64 | 1.141 | 1.049 | 87 |
| ff 1.425 V 105 C | 38.96 | 40.01 | 0.48 | 3.22 | 1.58 / 0.73 | 8.36 | 1.141 | 1.006 | 109 |

Limits: tau 42 +- 3 ps; strong-mode dead band 0 to 3 ps half-width; weak
2.5 to 8 ps; no LV device above 1.32 V across any two terminals; the strobe
centre is the midpoint of the lead and trail strobes against the pulse
centre at the pulse generator's pins (elflop's replicas add the injection
pair's and qdiv's delays after that).

Missed: tau at both crossings (48.55 and 38.96 ps) and the strong dead band
at slow (3.82 ps) and at ss -40 C (4.70 ps). At ss -40 C the bias runs low
(4.6 mA against 7.4 mA at tt) and every edge slows. These stand in
signoff/pending. The largest LV pair is the logic level on a switch gate
in injpair (vdig); the HV trim capacitors, converter pair and enable shift
are not LV devices. The largest Vce here is in pulsegen; injpair's off
device on the tank (collector at vdd plus the swing) is not in this deck.
