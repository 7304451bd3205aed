# Tank runs at fine 0 and 128 held codes 1 and 127

**Seen in.** The model bench's tank decks at tt: the fine window of 16
controlled units (bank_fine_merged) was placed with at least one held unit
on each side, so "fine 128" held 127 units on and "fine 0" one unit on, the
fault that L9 found in the loop's fits.

**Cause.** The window's first unit was clamped to 1 .. 111 instead of
0 .. 112.

**Fix.** The window sits at the bank's end for codes 0 and 128 (a held group
of none is 1e-6 of a unit in bank_fine_merged), so the end codes are whole.
