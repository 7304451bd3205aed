# Fine code held within 16 codes of the bank's end

**Seen in.** The logic bench (RTL of rtl/ at 16:30 UTC, 6-bit planned tuning
curve), sweep at tt, target 12.761 GHz with count error -1: the fine search
ends at code 110, inside the re-centre window of 16 to 112, so the coarse code
stays. Injection turns on 5.3 MHz fast, acquire and the weak loop walk to
code 118 and lock there, 10 codes from the end, against the 16 that the
sweep requires. Six sweep points end this way at tt and slow.

**Cause.** The window is applied to the search's end code, which lies up to
about 8 codes (5 to 6 MHz at a count error of one) from the code that lock
settles on, so a code inside the window can still lock outside the margin.

**Fix.** No change aimed at the window itself. With the search of
logic-coarse-short-window.md, the hand-over of logic-bench-turn-on-reversal.md
and the tally of logic-bench-slipping-lock.md, every sweep point locks with
its code at least 16 from either end at tt, slow and fast (run
build/wip/logic/bench). The window of [16, 112] on the search's end code is
not narrowed, so a target whose turn-on detuning carries the code past the
margin can still end there; none of the sweep's points does.
