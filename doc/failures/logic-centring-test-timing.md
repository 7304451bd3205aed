# Two function cases timed for a code that never moves after lock

**Seen in.** tests/logic/function_tb.sv on the RTL with the locked-mode
centring (rtl/track.sv): "reference loss, re-search off: codes held" read
fine 30 against a held 31, and "hunt across codes: lock falls, no loss"
kept lock high.

**Cause.** The codes-held case read the fine code one clock edge before it
stopped the clock, and the centring moved the code on that edge. The
hunt case moved the null two codes for 40 cycles, 50 cycles after lock:
the jump came while the centring was probing, which reads the signs with
its own rules (a sign at a probed code ends that side, 32 signed cycles at
a code left inside end the centring with one step), so the code never
walked after the jump and back, and there was no hunt to detect.

**Fix (tests/logic/function_tb.sv).** The held codes are read after the
clock stops. The hunt case jumps 200 cycles after lock, when the centring
has ended, and the jump inside a centring became a case of its own (a jump
of two codes 40 cycles after lock: no loss, the code held inside the moved
band). The 0.7-code case watches the centring (never more than one code
past the band) and then one code held; a 1.6-code band with the null at
50.2 must be held at its middle, 50, and the band register must read
centred with 3 codes dead. The committed RTL before the centring fails the
new middle and register checks (3 misses).
