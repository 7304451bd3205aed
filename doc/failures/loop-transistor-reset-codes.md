# Transistor loop run held at the reset codes

The first transistor run of the closed loop at tt (make loop-transistor)
never locked. Its phase error at the injection instants ramped by about
7 ps a reference cycle and the tank slipped one cycle every 13.5 reference
cycles, 59 MHz below 16 f_ref.

Cause: the logic leaves reset about 50 ns after time zero, since its two
reset synchronisers need clk_lg edges and clk_lg is the reference divided
by 8. Until then the bank held the logic's reset codes, coarse 16 and fine
64, not the preset codes 15 and 68 that the tank fit chose. A first attempt
also left injection off for the same 50 ns, because inj_en comes from the
logic in acquire.

Fix: the output code registers now reset to the preset registers' reset
values (mid codes by default, so the product's power-up is unchanged), the
run holds pulsegen's inj_en high from a kit buffer, and the sequencer's
200 ns bias wait is a parameter that the co-simulation sets to one cycle.
The run has not been repeated since the fix; its rows stay pending.

A second fault showed in the same run: ngspice stopped at 51 ns with a time
step too small in injpair, where bridge and source breakpoints fell a
rounding error apart. The deck now sets minbreak to 10 fs, as the
behavioural deck does; not yet rerun.

Rerun (build/wip/loop/tr_tt, tt, the deck now benches/loop/transistor.cir):
the logic's outputs held the preset codes from the start, the host reset
was released half a reference period before the first edge, refdiv8
counted from that edge and the logic left reset on its second clk_lg edge
(16 reference cycles, 20 ns); the tank held 16 cycles in every reference
period and ngspice ran the 32.7 ns to the end.
