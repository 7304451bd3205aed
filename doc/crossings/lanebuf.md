# Lane buffer at the corners and crossings

Part of the corner and crossing record. The bench is the lane bench
(benches/lane/run.py): qdiv and both lanebufs on the corner's tank at
12.8 GHz (tank_core and the merged fine bank at the characterisation's
codes, every tank load of the chip), 50 fF kit MIM a side on each lane,
elflop and the monitor's estimate on I and Q; schematic. Cells: lanebuf of
commit ae6e130 (27 tail units, Nx=2 pair, 130 ohm), qdiv of 1eeff44.

What was run: tt, slow and fast with `signoff sim signoff/nevquad.toml
lane` (build/wip/output/lane_samples for tt, lane_corners for slow and
fast); the crossings through the bench's own functions with a header of
the kit's corner libraries for the case (design script, not committed;
build/wip/output/crossings/lane/<case>). The crossings take the tank codes
of the corner whose passives they share (slow and cold: slow's; fast and
hot: fast's; ss with fast passives: fast's coarse and fine with slow's tail
code; ff with slow passives: slow's coarse and fine with fast's tail code),
so the tank runs off 12.8 GHz as the table says; with the transistors'
corner's own codes the last two ran at 13.62 and 11.83 GHz and the bench
refused them. The design script widens the bench's tuning tolerance from
1.5 to 5 %; every tank in the table lies within 1.2 % of 12.8 GHz.

The figures of each case are in the following table (d of lane 0 and lane
90, the single-ended duty of ck0, the smallest swing a side of the four
outputs, one lanebuf's vdd current, CPU of the one deck).

| case | tank (GHz) | duty lane 0 / 90 at the crossing, d (%) | single-ended ck0 (%) | lane swing (V) | lanebuf (mA) | Vce max (V) | LV max (V) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt 1.5 V 27 C | 12.813 | 50.000 / 49.998 | 51.279 | 0.359 | 2.62 | 0.956 | 1.115 | 32 |
| slow ss 1.425 V 105 C | 12.810 | 50.001 / 49.999 | 51.601 | 0.333 | 2.26 | 0.881 | 1.138 | 63 |
| fast ff 1.575 V -40 C | 12.813 | 50.000 / 49.999 | 51.132 | 0.316 | 2.51 | 1.003 | 1.115 | 66 |
| ss, wcs, 1.425 V -40 C | 12.891 | 50.001 / 49.998 | 51.563 | 0.242 | 1.62 | 0.978 | 1.061 | 86 |
| ff, bcs, 1.425 V 105 C | 12.742 | 49.997 / 50.000 | 51.165 | 0.369 | 2.95 | 0.862 | 1.050 | 85 |
| ss, hbt wcs, res and cap bcs, 1.425 V 105 C | 12.674 | 50.001 / 49.999 | 51.740 | 0.308 | 2.50 | 0.888 | 1.117 | 49 |
| ff, hbt bcs, res and cap wcs, 1.575 V -40 C | 12.948 | 50.000 / 49.999 | 51.029 | 0.270 | 1.83 | 0.991 | 1.094 | 53 |

Limit (lane_duty_corners, nominal devices; lane_duty over 20 mismatch
samples at tt): 48 to 52 % at each lane's differential crossing, as d and
100 - d. Met at every case: the crossing reads 50.00 % within 0.003 %.
Under mismatch (20 samples at tt, lane_samples) the lanes read 49.259 to
50.741 %.

The single-ended duty of each output at the midpoint of its own swing,
printed for information and judged by no row, reads 51.0 to 51.7 % on all
four outputs at every case, and 50.49 to 51.97 % over the 20 samples at
tt (lane_samples). The former cell of 40 tail units read 52.10 to 52.27 %
at slow and the ss crossings, in the earlier record on a sine stand-in for
the tank; with 27 units the tail's capacitance, which each crossing's
common-mode pulse charges, is smaller
(doc/failures/lanebuf-single-ended-duty.md).

The lane swing, a side, falls to 0.242 V at ss cold (1.62 mA) and 0.270 V
at ff with slow passives; no limit is set on it, and the lane receiver's
need is not in this bench. The terminal extremes are of qdiv's and both
lanebufs' devices: the largest LV voltage is qdiv's clock switch, gate to
bulk; Vce stays under 1.01 V.

The division is judged in every run: each lane cycle holds 2 rising tank
crossings, with the delay from the tank's rise steady to 0.03 ps.
