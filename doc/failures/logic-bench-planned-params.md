# Logic bench: the plant's parameter files still describe a 5-bit tank

The logic bench (benches/logic, cocotb on Icarus) takes each corner's plant
from model/params_tt.json, params_slow.json and params_fast.json. Those
files still hold the first plan's tuning curve with 5 coarse bits, while the
RTL now searches 6. Every plant case stops at its first check, so the whole
sign-off run printed failures = 1598, a figure that says nothing of the RTL.

On a 6-bit curve written by hand from the new tank's design values (45 MHz
coarse step, 0.70 MHz fine step; not committed) the same bench failed 268 of
840 cases: the RTL's own faults listed in the other logic-bench notes.

Fix: model/plant_params.py writes model/params_{tt,slow,fast}.json from the
osc bench's band edges and fine steps and the loop bench's fits of the whole
sign-off run of commit 2d08a0a, copied into tests/cases/plant/ (6 coarse
bits, 36.7 to 43.8 MHz LSB, steps 0.52 to 0.84 MHz, strong f_L 16.46, 13.24,
19.03 MHz, dead band derived from the pulse width). The weak strength stays
planned (f_L,w 3.0, 2.7, 3.3 MHz, band 4 ps half-width): no run of it exists.
The logic bench then reads failures = 0 (run build/wip/logic/bench).
