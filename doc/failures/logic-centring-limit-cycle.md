# Locked-mode centring steps past a narrow band and back, over four codes

**Seen in.** The logic bench, case "dead band 0.75 codes drifting half a code
in locked mode" at tt, with the weak loop stepping on a tally: after the
drift the code cycled 64, 65, 66, 67, 66, 65, 64 with lock high ("lock held
while the code hunts over [64, 65, 66, 67]").

**Cause.** On re-entering the dead band the logic stepped up to half the band's
width more, a code after each 8 dead cycles, and doubled the width when every
extra code read dead. With a real phase the decisions stay dead for 5 to 9
cycles of transit after a step out of the band, so each extra step was taken
before the phase had left the band, the width grew, and the code walked past
the far edge; the way back re-entered from the other side and did it again.
function_tb's plant gives decisions from the code alone, with no transit,
and never showed it.

**Fix (rtl/track.sv).** The centring and the width measurement are removed:
the code holds at the first code whose decisions read dead. Register 0x05
bits 3:0 (width) now read 0 (doc/registers.md). The held detuning is then up
to the band's edge, about 0.95 MHz at the planned weak strength (3 MHz,
4 ps), against the 1.5 MHz that the architecture's spur budget allows; a
centring that waits out the phase's transit is not built.

The loop bench's settling run at tt on this RTL (behavioural tank and
injection fitted at the corner, strong values for both strengths, RTL in
d_cosim; run build/wip/logic/loop) locked with a residual detuning of
1.339 MHz, against 0.079 MHz in the whole sign-off run of commit 2d08a0a,
which had the centring (and a strong fit of 16.46 MHz against 21.77 MHz in
this run, so the two figures are not from the same tank fit).

**Second fix (rtl/track.sv, rtl/lock_det.sv).** A centring that measures the
band's two edges with the phase's transit waited out, started when lock
rises: the code steps one code past the last code read dead, a code counts
as inside only after 24 dead cycles in a row (about 4.5 settling constants
of the weak loop), and a code that reads 8 cycles, net, of the sign pointing
back into the band is stepped back from at once; with both edges found the
code walks to their middle, and an even count of dead codes is split by the
two probes' transit times (register doc, section 2). The centring's steps
are no moving steps for the hunt rule. Logic bench (benches/logic/run.sh,
run build/wip/centring/bench, 711 cases, plant model at each corner's
parameters): no failure, worst lock time 3.308 us (slow), the held code
within 0.51 fine codes of the null over the sweeps (0.50 tt, 0.49 slow,
0.51 fast; the first-dead-code RTL read up to 1.22 at tt on a 3 MHz sweep),
and the code never more than 1.05 codes past the band (one code past the
last code read dead, logic-bench-edge-after-kick.md); the drifting-band
cases hold lock at one code inside the band at every corner.

