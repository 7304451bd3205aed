# Quadrature divider at the corners and crossings

Part of the corner and crossing record. The bench is the qdiv bench
(benches/qdiv/run.py): qdiv on the corner's tank (tank_core and the merged
fine bank at the characterisation's codes, every tank load of the chip)
with the core's loads on I and Q (both lanebufs with 50 fF kit MIM a side,
elflop, the monitor's estimate); schematic. Cells: qdiv of commit 1eeff44
(rppd loads of 4 by 1.365 um, each latch HBT two npn13G2 Nx=1 instances),
lanebuf of ae6e130.

The bench runs four decks: the tank at 12.8 GHz (f128), at 12.48 and
13.12 GHz (f1248, f1312; nominal devices only) and a still clock (quiet:
the oscillator off, a charge kick on I, for the divider's own frequency).
Each driven deck is judged on function first: every cycle of I and of Q
must hold 2 rising tank crossings with a steady delay. The quadrature
error is the largest departure from 90 degrees among the four quarter
periods between the differential crossings of I and Q at qdiv's outputs,
worst over the decks run; the same quarters at the lanes are printed for
information.

What was run: tt with `signoff sim` of the qdiv bench, nominal and 20
mismatch samples (build/wip/output/qdiv_samples2), slow and fast with
`signoff sim` at one corner each (build/wip/output/qdiv_slow3,
qdiv_fast2). The four crossings went through the bench's own functions
with a header of the kit's corner libraries for the case, one deck at a
time (design script, not committed; build/wip/output/crossings/qdiv/<case>).
The crossings take the tank codes of the corner whose passives they share,
as in the lane record (lanebuf.md), and the design script widens the
bench's tuning tolerance from 1.5 to 5 %; the 12.8 GHz deck's tank lies
within 1.2 % of 12.8 GHz at every case.

The figures of each case are in the following table (tanks of the f128,
f1248 and f1312 decks; qdiv and one lanebuf's vdd current; CPU of the four
decks summed).

| case | tanks (GHz) | quadrature error, qdiv (deg) | lanes, information (deg) | I's own frequency, still clock (GHz) | qdiv (mA) | lanebuf (mA) | Vce max (V) | LV max (V) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt 1.5 V 27 C | 12.813, 12.492, 13.134 | 0.245 | 0.274 | 14.05 | 5.33 | 2.62 | 0.956 | 1.115 | 164 |
| slow ss 1.425 V 105 C | 12.810, 12.500, 13.141 | 0.334 | 0.458 | none | 4.26 | 2.26 | 0.881 | 1.138 | 191 |
| fast ff 1.575 V -40 C | 12.813, 12.490, 13.132 | 0.044 | 0.057 | 18.69 | 5.83 | 2.51 | 1.003 | 1.115 | 215 |
| ss, wcs, 1.425 V -40 C | 12.891, 12.572, 13.241 | 0.374 | 0.427 | none | 3.40 | 1.62 | 0.978 | 1.061 | 130 |
| ff, bcs, 1.425 V 105 C | 12.742, 12.425, 13.054 | 0.067 | 0.104 | 16.10 | 5.48 | 2.95 | 0.862 | 1.050 | 121 |
| ss, hbt wcs, res and cap bcs, 1.425 V 105 C | 12.674, 12.367, 12.972 | 0.110 | 0.186 | none | 4.42 | 2.50 | 0.888 | 1.117 | 101 |
| ff, hbt bcs, res and cap wcs, 1.575 V -40 C | 12.948, 12.621, 13.306 | 0.231 | 0.225 | 15.22 | 4.37 | 1.83 | 0.991 | 1.094 | 119 |

Limit (quad_error_corners, nominal devices; quad_error on the worst of 20
mismatch samples at tt): 1.5 degrees. Nominal devices meet it at every
corner and crossing, 0.044 to 0.374 degrees. The division ratio is 2 in
every deck of every case: each output cycle held 2 rising tank crossings.

Under mismatch (20 samples at tt, 12.8 GHz deck only, qdiv_samples2) the
quadrature error reads 0.168 to 0.965 degrees on 19 samples and 1.589 on
sample 17, which misses the limit; it stands in signoff/pending under
quad_error, with the attempts and what is known of its cause in
doc/failures/qdiv-quadrature-mismatch.md. I's own frequency with a still
clock reads 13.18 to 14.66 GHz over the samples.

With a still clock the divider's output I free-runs at 14.05 GHz at tt
and 15.2 to 18.7 GHz with the ff transistors, more than twice the 6.2 to
6.7 GHz it gives when driven in these runs. With the ss transistors it
stands still after the kick (no output frequency read), so there it
divides on the clock's swing alone. The smallest tank swing it divides
was not run at any case.

The terminal extremes are of qdiv's and both lanebufs' devices at the
12.8 GHz deck: the largest Vce, 1.003 V at fast, is a lanebuf input
device; the largest LV voltage, 1.138 V at slow, is qdiv's clock switch,
gate to bulk.

An earlier record of this block on a sine stand-in for the tank and older
cells is replaced by this one; its figures are not carried over.
