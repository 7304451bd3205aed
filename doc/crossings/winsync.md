# Count window and re-timing at the crossings

Part of the corner and crossing record; the bench is benches/winsync
(refdiv8 and winsync on kit cells, the reference through two kit
inverters, the logic's launch flop on the buffered clk_lg, winsync's
outputs into kit buffers; schematic).

What was run: `bash benches/winsync/run.sh` as it is, once a crossing,
outside CI, with SIGNOFF_HEADER set to a header of the kit's corner
libraries for the crossing (the form of signoff's corner headers: MOS LV
and HV, res, cap, HBT, diode), SIGNOFF_TEMP its temperature, and vdd and
vdig as parameters of the header. Cells as installed at 03:00 UTC
(build/cells/refdiv8.spice and winsync.spice, netlisted from the committed
schematics). The corners are from the whole sign-off run of commit 33c8b06
(same refdiv8 and winsync schematics, same deck), for comparison.

| case | window 64 | window 128 | early changes, off state 4 | late changes, off state 4 | wrong samples | setup at launch (ns) | hold at launch (ns) | setup at winsync's pin (ns) | setup at refdiv8's pin (ns) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt 1.5 V 27 C | 64 | 128 | 29, 0 | 14, 0 | 0 | 4.236 | 5.736 | 0.6238 | 0.7901 | not recorded |
| slow ss 1.425 V 105 C | 64 | 128 | 29, 0 | 14, 0 | 0 | 3.915 | 6.047 | 0.3606 | 0.6047 | not recorded |
| fast ff 1.575 V -40 C | 64 | 128 | 29, 0 | 14, 0 | 0 | 4.449 | 5.533 | 0.7997 | 0.9206 | not recorded |
| ss, wcs, 1.425 V (vdig 1.14) -40 C | 64 | 128 | 29, 0 | 14, 0 | 0 | 3.937 | 6.019 | 0.3635 | 0.6083 | 424 |
| ff, bcs, 1.425 V (vdig 1.14) 105 C | 64 | 128 | 29, 0 | 14, 0 | 0 | 4.324 | 5.663 | 0.6849 | 0.8456 | 333 |
| ss, hbt wcs, res and cap bcs, 1.425 V (vdig 1.14) 105 C | 64 | 128 | 29, 0 | 14, 0 | 0 | 3.955 | 6.008 | 0.3819 | 0.6179 | 331 |
| ff, hbt bcs, res and cap wcs, 1.575 V (vdig 1.26) -40 C | 64 | 128 | 29, 0 | 14, 0 | 0 | 4.433 | 5.554 | 0.7895 | 0.9132 | 331 |

Limits (the project's rows count_window_64, count_window_128,
early_retimed, late_retimed): windows of exactly 64 and 128 reference
cycles, and no change of the re-timed early or late off the state-4
reference edge. The source early_d changed 234 times in every run.

Met at all four crossings, with the same counts and changes as at the
corners. The margins are the times from a data change to the next
sampling edge (setup) or from the last sampling edge (hold), measured at
the launch flop's output (gate_d against the state-4 reference edge) and
at the flops' own D and clock pins; they are not net of the kit flop's
setup time. The smallest setup at a pin, winsync's at 0.3606 ns (slow)
and 0.3635 ns (ss cold), follows the MOS corner and hardly the
temperature; with the cap corner at bcs against slow's wcs (the wire
capacitors, cparasitic) it reads 0.3819 ns.

The bench does not print terminal extremes; the cells are kit logic on
vdig, which is at most 1.26 V here.

Run folders (not committed): build/wip/crossings/winsync/ss_cold, ff_hot,
ss_pbcs, ff_pwcs; headers in build/wip/crossings/headers.
