# Logic bench: the plant's parameter files still describe a 5-bit tank

The logic bench (benches/logic, cocotb on Icarus) takes each corner's plant
from model/params_tt.json, params_slow.json and params_fast.json. Those
files still hold the first plan's tuning curve with 5 coarse bits, while the
RTL now searches 6. Every plant case stops at its first check, so the whole
sign-off run printed failures = 1598, a figure that says nothing of the RTL.

On a 6-bit curve written by hand from the new tank's design values (45 MHz
coarse step, 0.70 MHz fine step; not committed) the same bench failed 268 of
840 cases: the RTL's own faults listed in the other logic-bench notes.

Fix, not yet made: the plant's tuning curve, f_L of both strengths and dead
bands come from the model bench's measured parameter file at each corner,
and the committed files keep only the reference profile. Until then the
logic_bench row stays in signoff/pending.
