* div8.spice  divide-by-8 behind its gated tank buffer
* ============================================================================
.include ../../benches/lib/header_tt.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../build/cells/bias.spice
.include ../../build/cells/div8buf.spice
.include ../../build/cells/cml_div2.spice
.include ../../build/cells/cml2cmos.spice
.include ../../cells/div8.spice

* ---- supplies and bias --------------------------------------------------------
.param amp=0.3
.param f0=12.8e9
vdd   vdd  0 {vdd}
vss   vss  0 0
vdig  vdig 0 {vdig}
xbias vdig nbias vdd vss bias

* ---- tank stand-in ------------------------------------------------------------
* Design stand-in only, as in the qdiv bench; 0.3 V is the smallest swing.
vtp  tps 0 sin({vdd} {amp} {f0} 0 0 0)
vtn  tns 0 sin({vdd} {amp} {f0} 0 0 180)
rtp  tps tp 25
rtn  tns tn 25

* ---- controls -----------------------------------------------------------------
* Logic-level sources with 40 ps edges through kit buffers, as the re-timer
* and the logic drive them. Clear to 2 ns; window from 3 ns for 4.3 ns,
* 55 tank cycles, so the three low bits end at a count of 7.
vclr  clrs  0 pulse(0 {vdig} -1n 40p 40p 2.96n 100n)
vgate gates 0 pulse(0 {vdig} 3n 40p 40p 4.26n 100n)
rclr  clrs  clrd  100
rgate gates gated 100
xgbuf gate  gated vdig vss sg13g2_buf_1

* ---- buffer, divider and the counter's input --------------------------------------
xbuf  tp tn gate o_p o_n nbias vdd vss div8buf
xdiv  o_p o_n clrd vdig s0 s1 s2 nbias vdd vdig vss div8
* TSPC counter input stands in as one kit inverter until the counter is added.
xload cnt s2 vdig vss sg13g2_inv_1

* ---- convergence ----------------------------------------------------------------
* The cleared state as a starting guess, and 1 Gohm from every node to ground:
* without them the operating point of the six latches does not converge.
.nodeset v(xdiv.d0_p)=1.1 v(xdiv.d0_n)=1.5 v(xdiv.d1_p)=1.1 v(xdiv.d1_n)=1.5
.nodeset v(xdiv.d2_p)=1.1 v(xdiv.d2_n)=1.5
.option rshunt=1e9

.control
tran 0.39p 10n
meas tran idd_vdd avg i(vdd) from=4n to=7n
meas tran idd_vdig avg i(vdig) from=4n to=7n
let supply_vdd_ma  = -1000 * idd_vdd
let supply_vdig_ma = -1000 * idd_vdig
print supply_vdd_ma supply_vdig_ma
let tank = v(tp) - v(tn)
linearize tank v(gate) v(clrd) v(s0) v(s1) v(s2)
wrdata div8.dat tank v(gate) v(clrd) v(s0) v(s1) v(s2)
.endc
.end
