# Turn-on detuning past the strong lock range with a count error of one

**Seen in.** The logic bench's lock-time sweep over 12.48 to 13.12 GHz on
the RTL of commit 2ee1381 (plant model, slow parameters, strong f_L 9.60
MHz, count errors -1, 0, +1, run build/wip/logic/before_slow): injection
turned on between -15.21 and +5.74 MHz, past 0.8 of f_L (7.68 MHz) in 260 of
771 runs, 249 of them with count error +1 and 11 with 0, and the slowest
lock took 3.768 us (12.500 GHz, count +1, turn-on -13.96 MHz), four runs
over 3.5 us.

**Cause.** Every fine bit was decided over Wf = 128, where one count is 6.25
MHz. A comparison "count at least 2048" reads fast for any tank above the
target less one count at some window phase, and with a count error of +1 for
any tank above the target less two counts, 12.5 MHz. A binary search never
undoes a kept bit, so the code ended up to 12.5 MHz plus half its final bin
slow, and the gate's load shift (1.64 MHz at slow) added to it. Counting
only the last bit over 2 Wf does not bound this: the bits above it still
decide over Wf with the same error, and the last trial lies only four codes
(2.8 MHz) from the bin they left. A short script model of the search's
counts (linear tuning, uniform window phase, not kept) put the turn-on
detuning at -15.4 to +5.8 MHz at slow with the last bit over 2 Wf, the same
as with none.

**Fix (rtl/band_search.sv).** Bits 6 (from the pick), 5 and 4 over Wf, then
one count over 2 Wf at bit 3's trial code t, whose error d from 4096 sets
the code: t + floor((k d + 1) / 2) + trim, with k = 8, 9 or 10 half codes a
count by the region of t, and the trim for the tank's fall when div8buf's
gate shuts. The count reads the tank at t to within one count (3.125 MHz)
either way, so a count error of one leaves at most about 6.3 MHz plus the
rounding, whatever the earlier bits decided. The fine search takes 73 cycles
instead of 76. With a trim of -2 (the load shift of the cells in the plant,
1.1 to 2.4 fine steps) and three unread periods at turn-on
(logic-turn-on-unstable-point.md) the same sweep read turn-on detunings
within -6.37 to +5.80 MHz and a slowest lock of 3.095 us (RTL of commit
596337c, run build/wip/logic/lt_slow). The committed cells' div8buf shifts
the tank by 0.6 to 0.7 steps, so the trim is -1 (commit 14ff42c): on the
same plant the sweep reads -7.12 MHz at worst and 3.255 us (run
build/wip/logic/cur_slow_trim1), and with the plant's load shift set to that
of the committed div8buf at slow (0.426 MHz, a parameter file outside the
repository) +6.33 MHz and 3.137 us (run build/wip/logic/rev_slow_trim1),
against +7.01 MHz with a trim of -2 (run build/wip/logic/rev_slow_trim2).
