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

**Fix.** None in the RTL yet; the points stay listed misses. The window of
the search's end code needs to be narrower than the margin by the largest
turn-on detuning in codes (about 8), or the margin checked again once
locked, with a re-centre from there.
