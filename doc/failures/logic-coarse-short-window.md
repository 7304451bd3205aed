# Coarse search ends a band or two off after a short-window decision

**Seen in.** The logic bench (tt parameters from model/plant_params.py), sweep
targets 12.746 to 12.784 GHz with count error -1: the first coarse trial,
code 32, sat 54.6 MHz above the target, its W = 16 count read 255 (one count
is 50 MHz there, the error one more), bit 5 was cleared, and the search ended
at 31, two bands from the right one. The pick of 31 and 32 kept 32, the fine
search ran to the bank's end, and the re-centre and its 3-bit search put the
lock at 3.5 to 3.9 us (24 points over 3.33 us at tt).

**Cause.** A binary search cannot undo a wrong decision: the three bits at
Wc = 16 resolve 50 MHz, and a count error of one adds 50 MHz more, while a
coarse step is 37 to 44 MHz. The three bits at Wc = 64 then search only the
8 codes below the wrong boundary.

**Fix (rtl/band_search.sv).** After the three short bits (result k) the search
over Wc = 64 takes 4 bits over the 16 codes from k - 4 (held within the
bank), one count more (110 ns). The pick's count of the kept band decides
fine bit 6 (it is the same code at fine 64), one count less (190 ns). The
sweep's points then need no re-centre and the worst lock time at tt fell from
3.885 to 3.627 us before the other changes. function_tb's re-centre case now
needs a W = 64 error of 6 counts (75 MHz) to reach the re-centre.
