# Weak injection taken at a reversal made by the turn-on transient

**Seen in.** The logic bench (benches/logic, RTL of rtl/ at 16:30 UTC against
the plant with a 6-bit planned tuning curve), sweep at tt, target 12.756 GHz,
count error 0: injection turns on at fine 66 with the oscillator 3.6 MHz slow.
Its phase starts near the unstable point and reads early for three logic
cycles while strong injection pulls it in, so acquire steps up two codes
(the wrong way, 5.0 MHz slow). The settled phase then reads late, acquire
takes this as the first reversal and hands over to weak injection one code
back, 4.3 MHz from the target against f_L,w = 3 MHz. The phase slips a cycle
every 0.3 us and lock rises 0.5 us later.

**Cause.** At turn-on the oscillator's phase against the pulses is arbitrary.
From near the unstable point strong injection needs one to three logic cycles
to pull it in, and the decisions taken meanwhile carry the transient's sign,
not the detuning's. The hand-over rule (weak at the first reversal) cannot
tell that reversal from the null.

**Fix (rtl/track.sv).** Acquire reads the majority of each period's four
decisions, leaves the first two periods after turn-on unread (the pull-in,
and the two cycles the decisions take to reach the logic), and counts a
reversal only when no decision of the period kept the old direction and
three of four took the new one; a mixed period holds the code. A weak phase
that slips hands back to strong acquire (logic-bench-slipping-lock.md). The
logic bench's sweeps then pass at tt, slow and fast (plant parameters from
model/plant_params.py, run build/wip/logic/bench).
