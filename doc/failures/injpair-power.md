# injpair: strong tail over its 2.0 mA budget

The tail mirror copied a half osc_core unit 1:1 into the tail diode, so
I_inj/I_osc was 0.5 at every code. The transistor run at tt read 2.23 mA
at amp code 4 against the 2.0 mA budget, and benches/inj/pulsegen.cir
2.10 mA at code 1 (schematic).

Fix: the reference mirror is 0.85:1 (MP2 w = 1.7 um a finger against
MP1's 2 um), so every code and both strengths scale alike and
I_inj/I_osc = 0.425 holds at every code. Same deck at tt: 1.80 mA at
code 1 and 2.20 mA at code 4 (schematic, build/wip/pulsegen/runs/z11i
and z11i4). f_L falls with it (see the inj bench's bandwidth_mhz).
