# A 60 MHz jump in lock raised no loss once a slip went back to acquire

**Seen in.** The logic bench, "re-search after loss of lock, tank 60 MHz fast
at once, tt", on the first RTL whose slip detection hands the weak loop back
to strong acquire: no lol within 3 us; acquire walked the fine code toward
the bank's end on votes that the 60 MHz beat aliases.

**Cause.** The loss was 64 cycles without the null once seen, or a bank end;
a slipping phase crosses the null every few cycles, and in acquire the lock
detector is idle, so nothing raised lol before the code reached the end.

**Fix (rtl/lock_det.sv).** A slip while lock is high is a loss: lol is set
and the sequencer re-searches when re_search is set. The case passes.
