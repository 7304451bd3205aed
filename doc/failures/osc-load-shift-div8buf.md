# osc: the tank's frequency moves 1.16 MHz between search and lock loading

With every real load on the tank (tank_loads.spice), the same codes (band
26, fine 64, amp code 3) read 12.790671 GHz with div8buf's gate open
(search) and 12.789506 GHz with it shut (lock): 1.16 MHz, more than one fine
step of about 0.7 MHz, against R2's bound of one step (run:
build/wip/tank/runs/tt, decks load_search and load_lock; both runs start
alike, so the frequency creep of the first nanoseconds cancels).
Open: the gate sits behind div8buf, so the shift comes through div8buf's
own input stage; it is listed in signoff/pending as row load_shift.
