# Divide-by-8 alone at the crossings

Part of the corner and crossing record; the bench is benches/div8
(div8buf into div8, with bias, on a tank stand-in of 0.3 V a side at
12.8 GHz through 25 ohm; one kit inverter as the counter's input; a clear
to 2 ns, then the gate open from 3 ns for 4.26 ns; schematic). The chained
counter bench (counter.md) holds the same blocks on the real tank with
tspc_cnt, refdiv8 and winsync.

What was run, outside CI, once a case: the bench's deck as it is, with its
header include replaced by a header of the kit's corner libraries for the
case and its relative includes made absolute (design script
build/wip/crossings/run_deck.sh), then the measurement of
benches/div8/run.sh (`divmeas.py div8 div8.dat 2.9e-9 8.4e-9 9.9e-9`).
Cells as installed at 03:45 UTC (cells/div8.spice and the netlists of
div8buf, cml_div2, cml2cmos and bias).

| case | operating point | tank cycles in the window | s2 rises | state cleared, after, later | vdd / vdig current (mA) | CPU (s) |
|---|---|---|---|---|---|---|
| tt 1.5 V 27 C | fails | - | - | - | - | 5 |
| slow ss 1.425 V 105 C | fails | - | - | - | - | 7 |
| fast ff 1.575 V -40 C | converges | 55 | 6 | 0, 7, 7 | 10.35 / 0.129 | 110 |
| ss, wcs, 1.425 V -40 C | converges | 56 | 3 | 0, 3, 3 | 6.61 / 0.073 | 99 |
| ff, bcs, 1.425 V 105 C | fails | - | - | - | - | 9 |
| ss, hbt wcs, res and cap bcs, 1.425 V 105 C | fails | - | - | - | - | 7 |
| ff, hbt bcs, res and cap wcs, 1.575 V -40 C | converges | 55 | 6 | 0, 5, 5 | 8.01 / 0.130 | 106 |

The deck is not runnable as it stands: its operating point fails at tt
(transient op, time step too small after gmin and source stepping; the
HBT temperature limiter reports NaN), as it does at slow, at ff hot and at
ss with fast passives, both with the deck as committed (`bash benches/div8/run.sh`
at tt, build/wip/crossings/div8/tt_bench) and with the crossing headers.
Two attempts at tt with the deck's other lines unchanged also failed:
`.options itl1=1000 itl2=1000` (div8/tt_itl) and `.options gmin=1e-10`
(div8/tt_gmin). The design note of an earlier cut (div8's third stage,
doc/failures/div8-stage-race.md) records a run of this deck at tt that
ended in state 6 after 55 tank cycles (one short, taken there as
right); div8buf has been revised since, and
this deck has not been run on it before this record.

Where it converges, the window holds 55 or 56 tank cycles, so the state
after it should read 7 or 0 (the deck's own comment: 55 cycles, a count of
7). At fast it reads 7. At ff with slow passives it reads 5: s1 rose 13
times in the window and s2 6, two counts short. The bench has no rule for
div8buf's gate latency, and a latency that differs between opening and
closing shortens the window div8 sees; whether these two counts are lost
input cycles is not shown by this deck. The chained bench at the same
crossing does lose them (counter.md: 247 first-stage toggles for 256).
Counted here as missed. At ss cold the divider miscounts: in a
window of 56 tank cycles (state 0 after 56, s2 rising 7 times, expected)
s2 rose 3 times and the state read 3; s1 rose six times in the window
(14 expected), so the first or second stage misses input cycles; the
chained bench at this crossing names the first (counter.md). s0, the first
stage's CMOS copy, does not follow 6.4 GHz in any of the three runs that
converged (at most one crossing in the window; it is read after it). This is the fault the
chained counter bench found at slow (signoff/pending: counter_slow: div8's
first stage misses input cycles, its clock gates behind a level shift and a
capacitive divider with the tails in triode). Listed in signoff/pending
(div8_crossing).

The bench does not print terminal extremes; the chained counter bench's
stress run does (counter.md).

Run folders (not committed): build/wip/crossings/div8/<case>.

## Runs of the cells of e18ea38

The bench has been rewritten with the divider revision (benches/div8:
div8buf into div8 and tspc_cnt on a tank stand-in of 0.42 V a side
through 100 ohm, div8 on at 1 ns, clear to 2 ns, the gate open from 4.5 ns
through a kit buf_4; run.py judges each stage's toggles against its
input's, the clear before the window and the taps' state against the full
cycles of div8buf's output, past +-50 mV). Each crossing was run once,
outside CI, with `signoff sim` on a configuration copy that adds the four
crossings as corners and the bench at 12.8 GHz for 28 cycles (schematic;
build/wip/counter/x_<case>). The table above is of the earlier cells and
bench.

| case | full cycles | toggles d0 d1 d2 | state | stage faults | div8buf shut / open (mA) | div8 off / on (mA) | CPU (s) |
|---|---|---|---|---|---|---|---|
| ss, wcs, 1.425 V, -40 C (ss_cold) | 27 | 27 13 6 | 3 | 0 | 0.759 / 0.994 | 1.344 / 7.739 | 51 |
| ff, bcs, 1.425 V, 105 C (ff_hot_low) | 28 | 28 14 7 | 4 | 0 | 1.332 / 1.641 | 2.212 / 11.39 | 42 |
| ss, hbt wcs, res and cap bcs, 1.425 V, 105 C (ss_pbcs) | 27 | 27 13 6 | 3 | 0 | 1.030 / 1.347 | 1.886 / 9.563 | 38 |
| ff, hbt bcs, res and cap wcs, 1.575 V, -40 C (ff_pwcs) | 28 | 28 14 7 | 4 | 0 | 0.985 / 1.174 | 1.547 / 9.335 | 47 |

Every stage divides and the state reads the cycles mod 8 at each
crossing; the operating point converged at each. The chained counter
bench (counter.md) was not run at the crossings on these cells. The
20-sample mismatch runs at tt and slow are in doc/counter_runs.md.
