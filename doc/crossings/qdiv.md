# Quadrature divider at the corners and crossings

Part of the corner and crossing record; the bench is benches/qdiv (qdiv
with both lanebufs and their MIM loads, bias, on the tank stand-in: a sine
pair of 0.45 V a side at 12.8 GHz through 25 ohm; schematic). The
stand-in is a design stand-in: qdiv is not yet in a bench with the real
tank (signoff/pending: quad_error, quad_error_corners).

What was run, outside CI, once a case: the bench's deck as it is, with its
header include replaced by a header of the kit's corner libraries for the
case and its relative includes made absolute (design script
build/wip/crossings/run_deck.sh), then the measurement of benches/qdiv/run.sh
(`divmeas.py quad qdiv.dat`). A second run of the same deck looks for
self-oscillation: the stand-in's sine decays with a time constant of 0.2 ns
(its damping term set to 5e9 /s), so the divider is kicked by a few input
cycles and then sees a DC clock at the common mode from 1 ns on; the
record from 3 to 6 ns is read for a swing of I (build/wip/crossings/selfosc.py:
peak to peak of I, and its frequency when it exceeds 50 mV). The corners
were run the same way in this session, for comparison. Cells as installed
at 04:00 UTC.

| case | I frequency (GHz) | quadrature error (deg) | I swing (V) | clock pair Vds margin (V) | tail min (V) | clock gate (V) | vdd current (mA) | self-oscillation, DC clock | CPU (s), both runs |
|---|---|---|---|---|---|---|---|---|---|
| tt 1.5 V 27 C | 6.4000 | -0.0807 | 0.393 | 0.280 | 0.146 | 0.392 to 1.148 | 13.70 | 16.53 GHz, 161 mV pp | 15, 14 |
| slow ss 1.425 V 105 C | 6.4000 | -0.0875 | 0.311 | 0.282 | 0.140 | 0.343 to 1.112 | 11.22 | none (settles) | 14, 11 |
| fast ff 1.575 V -40 C | 6.4000 | -0.0712 | 0.402 | 0.267 | 0.174 | 0.447 to 1.184 | 13.95 | 22.54 GHz, 256 mV pp | 14, 13 |
| ss, wcs, 1.425 V -40 C | 6.4000 | -0.0917 | 0.300 | 0.209 | 0.105 | 0.345 to 1.115 | 8.79 | none (settles) | 19, 12 |
| ff, bcs, 1.425 V 105 C | 6.4000 | -0.0732 | 0.364 | 0.275 | 0.176 | 0.364 to 1.100 | 15.03 | 18.50 GHz, 118 mV pp | 21, 18 |
| ss, hbt wcs, res and cap bcs, 1.425 V 105 C | 6.4000 | -0.0762 | 0.277 | 0.293 | 0.132 | 0.355 to 1.101 | 12.12 | none (settles) | 19, 13 |
| ff, hbt bcs, res and cap wcs, 1.575 V -40 C | 6.4000 | -0.0846 | 0.362 | 0.235 | 0.208 | 0.436 to 1.200 | 10.54 | 19.69 GHz, 237 mV pp | 16, 16 |

The I frequency is half the input's, 12.8 GHz, at every case: the ratio is
right. The quadrature error is far inside the 1.5 degree limit
(quad_error_corners, nominal devices) at every case; the mismatch run (20
seeds) was made at tt only, before this record. The vdd current is the
deck's (qdiv, both lanebufs, bias).

Self-oscillation: with the ff transistors the divider free-runs at 18.5 to
22.5 GHz at its outputs (37 to 45 GHz at its input), at tt at 16.5 GHz
(33 GHz at its input), all far above the tank's range (11.3 to 14.8 GHz
over the corners, osc bench of the sign-off run of commit 33c8b06), so the
tank's range lies on the low side of the divider's sensitivity curve. With
the ss transistors there is none: the divider settles to its balanced
point within the record (I at 0.0000 mV peak to peak from 3 ns on), so the
two latches' loop gain with a DC clock is under one there. At these cases the
divider still divides the 0.45 V tank correctly, but its input sensitivity
at 12.8 GHz then comes from the clock's swing alone; the smallest tank
swing it divides was not run at any case.

ss cold is the weakest case: the bias gives about two thirds of its tt
current (vdd current 8.79 mA against 13.70), the I swing is 0.300 V, the
tail sits at 0.105 V at its lowest and the clock pair's Vds margin is
0.209 V (0.280 at tt).

The bench does not print terminal extremes; the clock gate reaches 1.200 V
at ff with slow passives.

Run folders (not committed): build/wip/crossings/qdiv/<case> and
<case>_selfosc, case one of tt, slow, fast, ss_cold, ff_hot, ss_pbcs,
ff_pwcs.
