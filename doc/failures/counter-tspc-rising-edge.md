# counter: the high bits counted rising edges of bit 2

tspc_cnt's first stage toggled on the rising edge of its clock, and the
counter took div8's s2, the true bit 2, as its clock. Bit 3 then counted
rises of bit 2, so the reading was 8 floor((N + 4) / 8) + N mod 8: 8 high
whenever the count ended at 4 to 7 mod 8. A chained div8 and tspc_cnt run at
tt read 12 for a count of 4; no bench chained the two blocks.

Fix: a kit inverter at tspc_cnt's clock input drives the first stage, so
the first stage toggles on the falling edge of div8's bit 2, the carry out of
the three low bits. The chained counter bench (benches/counter) holds
windows ending on every residue 0 to 7; its runs at tt so far read exact
counts at residues 0, 4, 5 and 6 (256, 260, 261, 262), the others not run.
