# lanebuf: single-ended duty above 52 % under mismatch

With the former cell of 40 tail units the lane buffer's differential duty
cycle was 50.00 % with nominal devices and 49.5 to 50.7 % over mismatch,
but each single-ended output, read at the midpoint of its own swing, sat
at 51.8 % nominal (the lane bench of that time on a sine stand-in for the
tank, tt, schematic) and reached 52.5 % on some mismatch samples (a copy
of that bench with the kit's mismatch libraries, seeds 1 to 20). The
crossing record on the same stand-in read 52.10 to 52.27 % at slow and
the ss crossings.

Cause: the pair's common emitter follows the higher input, so it dips at
every crossing, twice a cycle. The tail's drain capacitance (40 units) is
charged through the pair, which moves both outputs up together at each
crossing: a common-mode pulse that lengthens the high time of each
single-ended output and leaves the differential crossing alone. A diagnostic
copy with an ideal current source as the tail, not a product circuit, gave
49.8 %. Shared drain diffusion for the tail units (junction area 0.2 um2 a
unit instead of the kit's default 0.68 um2) gave 51.5 %. Splitting the tail
under an emitter-degenerated pair, and capacitors from the tail node to the
outputs, both made it worse (52.1 % and 52.0 %).

Fix: the lanes are differential pairs (ck0/ck180, ck90/ck270) and their
receiver switches where a pair crosses, so the lane bench
(benches/lane/run.py) judges each lane's duty at its differential
crossing, as d and 100 - d against 48 to 52 %; the single-ended duty is
printed for information only. The cell was also resized (commit ae6e130:
27 tail units, Nx=2 pair, 130 ohm loads), which lowers the tail's
capacitance at the same 0.36 V swing a side at tt. Runs of the lane bench
on the corner's tank (schematic; build/wip/output/lane_samples,
lane_corners, crossings/lane): differential duty 49.998 to 50.002 % at
tt, slow and fast, 50.00 % within 0.003 % at the four crossings, 49.259
to 50.741 % over 20 mismatch samples at tt; single-ended duty 51.0 to
51.7 % at the corners and crossings and 50.49 to 51.97 % over the 20
samples.
