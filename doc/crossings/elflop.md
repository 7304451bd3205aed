# Early/late flop on the tank at the corners and crossings

Part of the corner and crossing record; the bench is benches/elflop/run.py
(elflop on the real tank with every tank load, pulsegen's strobes, its two
converters; the tank one coarse step above the code that holds 12.8 GHz so
that, with the pulses off after two periods, it slides across the strobes
and passes both divider states; schematic). Two decks a case, strong and
weak (locked-mode) strobes, 26 reference periods each. A tank early by more
than the dead band limit plus 1 ps (strong 4 ps, weak 9 ps) and within a
quarter period must read early = 1, late = 0, a late one the opposite.

What was run, outside CI, once a case: the bench's own functions (params,
simulate, measure and main of benches/elflop/run.py) from a design script
(build/wip/crossings/elflop_x.py) that adds the case's coarse and drift
fine codes to the bench's tables, with SIGNOFF_HEADER a header of the kit's
corner libraries for the case and SIGNOFF_VDD, SIGNOFF_VDIG, SIGNOFF_TEMP
set. The bench's tables hold codes for tt, slow and fast only; for each
crossing a short strong deck of 6 periods (the same script, `probe`) read
the tank's frequency at a guessed code and the code was set from it for a
drift of 6 to 8 ps a period (the bench allows 3 to 10); a probe took 81 to
151 s CPU, and one or two were run a case (ff with slow passives and ss
with fast passives two; fast's full run took one code past its probe's, 51
to 52, from the step of the fast corner). Cells as installed
at 03:10 UTC (the schematics last changed at 23:50, the coarse unit).

At ss cold the weak deck's operating point failed (transient op, time step
too small, NaN on the tank's core HBT) with the bench's options; it was
rerun with `.options itl1=1000 itl2=1000` added to its corner file (more
DC iterations, no change to the circuit) and the strong deck of the first
run was measured with it. In three 20 ps trials of that operating
point, removing rshunt, gmin 1e-10 or the iteration limits each converged.

The corners were rerun in this session with the same cells: tt with the
bench as it is (coarse 32, fine 32), slow and fast with codes set by the
same probe, since with these cells tt's code drifts 12.80 ps a period and
the bench refuses the run (3 to 10 ps); its signs are still shown below.

| case | codes (coarse, fine) | drift (ps a period) | judged strong / weak | sign errors strong / weak | strong turns, early ; late (ps) | weak turns, early ; late (ps) | leading, trailing strobe (ps) | CPU (s), strong, weak |
|---|---|---|---|---|---|---|---|---|
| tt 1.5 V 27 C | 32, 32 | 12.80 (refused) | 12 / 8 | 0 / 0 | -0.9, +0.4, +0.7 ; same | -5.8, -8.7, +1.0, -3.5 ; +7.4, +4.8, +14.6, +10.2 | -18.2, +22.7 | 455, 432 |
| slow ss 1.425 V 105 C | 21, 16 | 6.07 | 10 / 6 | **2 / 2** | +5.4, +4.2 ; +11.5, +10.3 | +4.1, +1.8 ; +17.4, +15.1 | -13.8, +30.5 | 360, 356 |
| fast ff 1.575 V -40 C | 52, 0 | 6.65 | 9 / 8 | 0 / 0 | +0.6, +5.1 ; same | +1.0, +1.5 ; +7.9, +8.6 | -21.1, +21.0 | 582, 579 |
| ss, wcs, 1.425 V -40 C | 22, 32 | 7.27 | 9 / 5 | 0 / 0 | +1.9, -0.4 ; same | -3.4, -3.9 ; +12.4, +11.6 | -17.1, +24.1 | 411, 474 |
| ff, bcs, 1.425 V 105 C | 47, 0 | 8.18 | 12 / 7 | **2 / 1** | +11.8, +10.5, +5.3 ; +4.2, +10.5, +5.3 | +3.9, +1.8, +5.9 ; +12.4, +10.8, +15.2 | -14.8, +25.3 | 416, 419 |
| ss, hbt wcs, res and cap bcs, 1.425 V 105 C | 45, 32 | 6.92 | 9 / 6 | **1 / 1** | +6.6, +8.2 ; same | +8.9, +4.7 ; +16.3, +12.2 | -15.7, +23.0 | 406, 398 |
| ff, hbt bcs, res and cap wcs, 1.575 V -40 C | 25, 40 | 7.33 | 10 / 7 | **2 / 3** | +3.5, +0.5 ; +10.8, +7.9 | +0.6, +0.5 ; +16.1, +16.0, +16.3 | -22.1, +29.9 | 529, 535 |

Turns are the phases (tank late positive, from the injection null) where a
decision changes, to the drift's resolution (6 to 8 ps a period; tt 13
ps). Lead and trailing strobe: the first rising zero crossing of each strobe
in the strong deck's record, against the pulse centre of the first two
periods (build/wip/crossings/elflop_periods.py, which also lists every
period's phase and decisions).

Earlier corner runs of the bench (build/wip/elflop/bench_tt, bench_slow,
bench_fast, 22:30 to 23:28 UTC, before the coarse unit's revision of
23:50, slow also before injpair's of 22:34 and the bench's change of 23:18): 0 sign errors strong and weak at all three, strong turns
within -2.2 to +7.7 ps, leading strobe at -18.3, -18.4 and -20.7 ps.

Met at tt, fast and ss cold. Missed at slow, at ff hot at low supply and at
both passive-against-transistor crossings: strong, the decisions turn 4 to
12 ps late of the null, so a tank 5 to 8 ps late reads early, or neither;
weak, the late turn lies 15 to 17 ps late, so a tank 10 to 14 ps late reads
neither (the weak limit is a half-width of 2.5 to 8 ps).

The turns follow the strobes: within the drift's resolution the early turn
lies about 20 ps (16 to 26) after the leading strobe's first crossing and the
late turn about 20 ps (15 to 25) before the trailing strobe's, at every case.
Where the leading strobe sits 13.8 to 15.7 ps before the pulse centre (slow,
ff hot, ss with fast passives; tt 18.2) the early turn moves late, and
where the trailing strobe sits 29.9 to 30.5 ps after it (slow, ff with slow
passives; tt 22.7) the late turn does. At slow the leading strobe sat at
-18.4 ps in the earlier run and the bench met there, so the miss at slow
comes with a change made since (injpair at 22:34, the bench at 23:18, the
coarse unit at 23:50); which one moved the strobes was not isolated. The
pulsegen bench reads its
strobe centre at slow as 3.91 ps (inj.md), while the strobes in this
record centre at +8.4 ps: the two benches measure the pulse centre on
different loads (here the real tank and injpair's collectors on it), and
the difference is not explained here. Fix: the strobes' position against
the pulse centre must hold to about 1 ps over the corners, which the RC
delay cells do not (pulsegen_tau_crossings); a trimmed strobe delay, or
elflop's dead band re-centred at the corner by the loop's calibration.
Listed in signoff/pending (elflop_crossing).

The bench does not print terminal extremes.

Run folders (not committed): build/wip/crossings/elflop/<case>, case one of
tt, slow, fast, ss_cold, ff_hot, ss_pbcs, ff_pwcs, each with drift_strong
and drift_weak; the probes in build/wip/crossings/elflop/probe_<case>_<coarse>_<fine>;
the failed ss cold weak deck in ss_cold/drift_weak_opfail and the
operating-point trials in build/wip/crossings/elflop/optry.
