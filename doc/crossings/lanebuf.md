# Lane buffer at the corners and crossings

Part of the corner and crossing record; the bench is benches/lane (qdiv
into both lanebufs with their MIM loads, bias, on the tank stand-in: a sine
pair of 0.45 V a side at 12.8 GHz through 25 ohm; schematic). The
stand-in is a design stand-in, as in the qdiv bench.

What was run, outside CI, once a case: the bench's deck as it is, with its
header include replaced by a header of the kit's corner libraries for the
case and its relative includes made absolute (design script
build/wip/crossings/run_deck.sh), then the measurements of
benches/lane/run.sh (`divmeas.py duty` on the four outputs single-ended, at
each output's midpoint, and on the two differential pairs at their
crossing). The corners were run the same way in this session, for
comparison. Cells as installed at 04:00 UTC.

| case | lane swing (V) | duty ck0 (%) | ck180 | ck90 | ck270 | duty diff0 (%) | diff90 | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt 1.5 V 27 C | 0.372 | 51.762 | 51.763 | 51.756 | 51.760 | 50.000 | 49.998 | 15 |
| slow ss 1.425 V 105 C | 0.338 | 52.107 | 52.106 | 52.104 | 52.100 | 50.000 | 50.001 | 15 |
| fast ff 1.575 V -40 C | 0.333 | 51.627 | 51.630 | 51.623 | 51.627 | 49.998 | 49.999 | 15 |
| ss, wcs, 1.425 V -40 C | 0.256 | 52.247 | 52.243 | 52.243 | 52.239 | 50.002 | 50.001 | 19 |
| ff, bcs, 1.425 V 105 C | 0.382 | 51.594 | 51.595 | 51.592 | 51.591 | 50.000 | 50.000 | 18 |
| ss, hbt wcs, res and cap bcs, 1.425 V 105 C | 0.316 | 52.270 | 52.269 | 52.265 | 52.264 | 50.001 | 49.999 | 17 |
| ff, hbt bcs, res and cap wcs, 1.575 V -40 C | 0.286 | 51.678 | 51.681 | 51.674 | 51.679 | 49.998 | 49.999 | 16 |

Limit (lane_duty_corners, nominal devices): 48 to 52 % at every output.
The division ratio is judged in the qdiv bench (qdiv.md: I at 6.4000 GHz
at every case, same circuit and stand-in); this bench does not judge it.

Single-ended, the duty misses at slow (52.107 %) and at the two crossings
with ss transistors: 52.247 % at ss cold and 52.270 % at ss with fast
passives; it is within the limit at tt, fast and the two ff crossings. At
the differential crossing every case reads 50.00 %. The single-ended
excess is the one found at tt (signoff/pending: lane_duty,
doc/failures/lanebuf-single-ended-duty.md): the tail capacitance turns each
crossing into a common-mode pulse; the excess is larger with the ss
transistors (52.10 to 52.27 %) than with tt or ff (51.59 to 51.76 %).
The row lane_duty_corners is not wired into sign-off, and the figure it
will judge (single-ended or at the crossing, finding L11) is not settled;
this record keeps both. Listed in signoff/pending (lanebuf_crossing).

The lane swing falls to 0.256 V at ss cold (0.372 at tt): the bias's
current falls with the cold ss devices (qdiv.md: the deck's vdd current
8.79 mA against 13.70 mA at tt). No limit on the swing is set; the next
stage's need is not in this bench.

The bench does not print terminal extremes.

Run folders (not committed): build/wip/crossings/lane/<case>, case one of
tt, slow, fast, ss_cold, ff_hot, ss_pbcs, ff_pwcs.
