* =============================================================================
* tspc_cnt.spice                 TSPC counter bench: gated 1.8 GHz burst
* =============================================================================
* A 1.8 GHz clock through kit inverters and a kit NAND gate makes a burst of
* 777 rising edges into tspc_cnt; the count is read after the burst, again
* after 100 ns of holding (dynamic nodes), during a clear, and after a second
* burst of 5 edges. measure.py counts the edges at the counter's clk pin and
* decodes q9..q0; in a run folder:
*   ngspice -b benches/tspc_cnt/tspc_cnt.spice
*   python3 measure.py tspc tspc_cnt.dat burst:445e-9:0 hold:535e-9:0 \
*       clear:548e-9:540e-9 restart:568e-9:540e-9
* Each read prints NAME_edges, NAME_count and NAME_error (count - edges).
* tspc_cnt counts falling edges of clk; every burst starts and ends with clk
* low, so its rising and falling edges are equal in number.

.include ../lib/header_tt.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../build/cells/tspc_cnt.spice

* ---- supplies ----------------------------------------------------------------
Vdig  vdig  0  {vdig}
Vss   vss   0  0

* ---- clock: 1.8 GHz, 40 ps edges, gated in its low phase ---------------------
.param tck    = 555.556p
.param nfirst = 20
.param nburst = 777
Vck   ckp   0  pulse(0 1.2 0 40p 40p {tck/2-40p} {tck})
xick  cka   ckp        vdig vss  sg13g2_inv_2
xgate ckg   cka   en   vdig vss  sg13g2_nand2_1
* last stage as cml2cmos's output: a kit inv_1 with 10 fF of wire
xidr  clk   ckg        vdig vss  sg13g2_inv_1
XCwk  clk   vss        cparasitic C=10f

* burst enable: changes while cka is low
.param ton1  = {nfirst*tck+100p}
.param toff1 = {(nfirst+nburst)*tck+100p}
.param ton2  = {1000*tck+100p}
.param toff2 = {1005*tck+100p}
Ven   enp   0  pwl(0 0 {ton1} 0 {ton1+40p} 1.2 {toff1} 1.2 {toff1+40p} 0
+                  {ton2} 0 {ton2+40p} 1.2 {toff2} 1.2 {toff2+40p} 0)
xben  en    enp        vdig vss  sg13g2_buf_1

* clear: high at start, again at 540 ns
Vclr  clrp  0  pwl(0 1.2 5n 1.2 5.04n 0 540n 0 540.04n 1.2 550n 1.2 550.04n 0)
xbclr clr   clrp       vdig vss  sg13g2_buf_1

* ---- device under test, outputs into kit buffers (the logic's inputs) --------
xdut  clk clr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 vdig vss  tspc_cnt
xl0   o0  q0  vdig vss  sg13g2_buf_1
xl1   o1  q1  vdig vss  sg13g2_buf_1
xl2   o2  q2  vdig vss  sg13g2_buf_1
xl3   o3  q3  vdig vss  sg13g2_buf_1
xl4   o4  q4  vdig vss  sg13g2_buf_1
xl5   o5  q5  vdig vss  sg13g2_buf_1
xl6   o6  q6  vdig vss  sg13g2_buf_1
xl7   o7  q7  vdig vss  sg13g2_buf_1
xl8   o8  q8  vdig vss  sg13g2_buf_1
xl9   o9  q9  vdig vss  sg13g2_buf_1

.control
tran 5p 570n 0 20p
set wr_singlescale
set wr_vecnames
wrdata tspc_cnt.dat vdig clk clr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9
meas tran idig_avg avg i(Vdig) from=20n to=440n
.endc
.end
