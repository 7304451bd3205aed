* =============================================================================
* counter.spice                 chained counter behind its re-timed window
* =============================================================================
* The tank stand-in (a differential sine at f_osc through 100 ohm a side)
* drives div8buf; div8 and tspc_cnt count behind the window that refdiv8 and
* winsync re-time from a launch on clk_lg, as the logic does it. Kit flops
* on clk_lg launch div_en, cnt_clr and cnt_gate: the divider turns on, the
* count clears, two windows of w_ref reference cycles follow (the first one
* right after the divider turns on), each read on the logic clock edge that
* raises cnt_clr again, then the divider turns off.
* count.py writes only the values between the two rules below and measures.

* ---- run values ---------------------------------------------------------------
.include ../lib/header_tt.spice
.include ../../build/cells/cells.spice
.include ../../cells/div8.spice
.param f_osc  = 12.8e9
.param w_ref  = 16
.param phase  = 0
.param windows = 2
.param stress  = 0
.param steps   = 10
* ---- end of run values ----------------------------------------------------------

* ---- fixed values -------------------------------------------------------------
* swing: the tank's calibrated amplitude a side; the source amplitude is 3 %
* above it for the divider's input load behind 100 ohm (the bench prints the
* amplitude reached at tp and tn).
.param tref   = 1.25n
.param swing  = 0.42
.param vsrc   = {1.03*swing}
.param rsrc   = 100
.param ncyc   = {w_ref/8}
.param tlg    = 10n

* ---- supplies: one source a block, all at the corner's values -----------------------
Vbias  vddb   0  {vdd}
Vbuf   vddf   0  {vdd}
Vdiv   vddd   0  {vdd}
Vcnt   vdgc   0  {vdig}
Vlog   vdig   0  {vdig}
Vss    vss    0  0
Vten   vten   0  0.5

* ---- bias, and the rest of the chip's tails on nbias ---------------------------------
xbias  vdig nbias vddb vss  bias
* 290 units of 100 uA (osc, injpair, pulsegen, qdiv, lanebufs, elflop, ampdet)
* hold their gate charge on nbias as in the chip; their drains sit at 0.5 V.
XMten  vten nbias vss vss  sg13_lv_nmos w=2u l=0.5u ng=1 m=290

* ---- tank stand-in -------------------------------------------------------------
Vtp    tps    0  sin({vdd} {vsrc} {f_osc} 0 0 {phase})
Vtn    tns    0  sin({vdd} {vsrc} {f_osc} 0 0 {phase+180})
Rtp    tps    tp {rsrc}
Rtn    tns    tn {rsrc}

* ---- reference: 800 MHz, 40 ps edges, two kit inverters ------------------------
Vref   refp   0  pulse(0 {vdig} 0 40p 40p {tref/2-40p} {tref})
xir1   refm   refp    vdig vss  sg13g2_inv_2
xir2   ref    refm    vdig vss  sg13g2_inv_4
XCwr   ref    vss     cparasitic C=20f

* ---- reset: released at 4 ns ---------------------------------------------------
Vrst   rstp   0  pwl(0 0 4n 0 4.04n {vdig})
xbrs   rst_n  rstp    vdig vss  sg13g2_buf_1

* ---- reference divider and clock tree ------------------------------------------
xdiv   ref rst_n clk_lg st0 st1 st2 vdig vss  refdiv8
xtree  ck_lg  clk_lg  vdig vss  sg13g2_buf_4
XCwt   ck_lg  vss     cparasitic C=30f

* ---- the logic's program: changes mid logic cycle, taken on the next edge --------
* clk_lg rises at 15.4 ns + k x 10 ns. Program, with n = w_ref/8 cycles:
*   10.1 ns           div_en up
*   20.1 ns           cnt_clr down, cnt_gate up          (window 1)
*   20.1 + 10 n       cnt_gate down
*   40.1 + 10 n       cnt_clr up: the edge after reads window 1
*   50.1 + 10 n       cnt_clr down, cnt_gate up          (window 2)
*   50.1 + 20 n       cnt_gate down
*   70.1 + 20 n       cnt_clr up, div_en down: the edge after reads window 2
.param ten   = 10.1n
.param tg1   = 20.1n
.param tc1   = {20.1n + ncyc*tlg}
.param tr1   = {40.1n + ncyc*tlg}
.param tg2   = {50.1n + ncyc*tlg}
.param tc2   = {50.1n + 2*ncyc*tlg}
.param tr2   = {70.1n + 2*ncyc*tlg}
.param tstop = {windows > 1.5 ? tr2 + 8n : tr1 + 8n}
Vpen   enp    0  pwl(0 0 {ten} 0 {ten+40p} {vdig} {tr2} {vdig} {tr2+40p} 0)
Vpcl   clrnp  0  pwl(0 0 {tg1} 0 {tg1+40p} {vdig} {tr1} {vdig} {tr1+40p} 0
+                      {tg2} 0 {tg2+40p} {vdig} {tr2} {vdig} {tr2+40p} 0)
Vpgt   gatep  0  pwl(0 0 {tg1} 0 {tg1+40p} {vdig} {tc1} {vdig} {tc1+40p} 0
+                      {tg2} 0 {tg2+40p} {vdig} {tc2} {vdig} {tc2+40p} 0)
xben   end    enp     vdig vss  sg13g2_buf_1
xbcl   clrnd  clrnp   vdig vss  sg13g2_buf_1
xbgt   gated  gatep   vdig vss  sg13g2_buf_1
* launch flops, reset with refdiv8; cnt_clr is high in reset (from Q_N)
xfen   enq   enq_n  ck_lg end   rst_n vdig vss  sg13g2_dfrbp_1
xfcl   clrq  clr_f  ck_lg clrnd rst_n vdig vss  sg13g2_dfrbp_1
xfgt   gtq   gtq_n  ck_lg gated rst_n vdig vss  sg13g2_dfrbp_1
xoen   div_en   enq    vdig vss  sg13g2_buf_1
xocl   cnt_clr  clr_f  vdig vss  sg13g2_buf_1
xogt   cnt_gate gtq    vdig vss  sg13g2_buf_1
XCwe   div_en   vss    cparasitic C=20f
XCwc   cnt_clr  vss    cparasitic C=20f
XCwg   cnt_gate vss    cparasitic C=20f

* ---- window re-timing ------------------------------------------------------------
xws    ref st0 st1 st2 cnt_gate vss vss gate early late vdig vss  winsync
XCwgt  gate   vss     cparasitic C=20f

* ---- counter chain ---------------------------------------------------------------
* the gate into div8buf as in nevquad_core: held open two buffer delays
* longer, since div8buf starts passing the clock about 110 ps later than it
* stops, then a fast edge at the pass switch
xgd1   gate_1 gate        vdgc vss  sg13g2_buf_1
xgd2   gate_2 gate_1      vdgc vss  sg13g2_buf_1
* gate or its delayed copy: a kit mux selecting vdig while gate is high
xgor   gate_s gate_2 vdgc gate vdgc vss  sg13g2_mux2_1
xgbuf  gate_b gate_s      vdgc vss  sg13g2_buf_4
XCwgb  gate_b vss     cparasitic C=10f
xbuf   tp tn gate_b o_p o_n nbias vddf vss  div8buf
xdiv8  o_p o_n cnt_clr div_en c0 c1 c2 nbias vddd vdgc vss  div8
xcnt   c2 cnt_clr c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 vdgc vss  tspc_cnt

* ---- the logic's inputs: one kit buffer on every count bit ----------------------
xl0    o0   c0   vdig vss  sg13g2_buf_1
xl1    o1   c1   vdig vss  sg13g2_buf_1
xl2    o2   c2   vdig vss  sg13g2_buf_1
xl3    o3   c3   vdig vss  sg13g2_buf_1
xl4    o4   c4   vdig vss  sg13g2_buf_1
xl5    o5   c5   vdig vss  sg13g2_buf_1
xl6    o6   c6   vdig vss  sg13g2_buf_1
xl7    o7   c7   vdig vss  sg13g2_buf_1
xl8    o8   c8   vdig vss  sg13g2_buf_1
xl9    o9   c9   vdig vss  sg13g2_buf_1
xl10   o10  c10  vdig vss  sg13g2_buf_1
xl11   o11  c11  vdig vss  sg13g2_buf_1
xl12   o12  c12  vdig vss  sg13g2_buf_1
XCw0   c0   vss  cparasitic C=20f
XCw1   c1   vss  cparasitic C=20f
XCw2   c2   vss  cparasitic C=20f

* ---- convergence --------------------------------------------------------------------
* div8 starts off; its starting guesses for that state sit in the cell.
* 1 Gohm from every node to ground (without it the operating point does
* not converge).
.option rshunt=1e9
* Gear integration: with trap the slow corner stops on a time step too small
* in div8buf's input HBT within the first 150 ps. Counting needs no phase
* accuracy, and the tank stand-in is a source, which no method damps.
.option method=gear

.tran {1/(steps*f_osc)} {tstop} 0 {1/(steps*f_osc)}
.meas tran tp_max    max v(tp)      from=5n to={tstop}
.meas tran tp_min    min v(tp)      from=5n to={tstop}
.meas tran tn_max    max v(tn)      from=5n to={tstop}
.meas tran tn_min    min v(tn)      from=5n to={tstop}
.meas tran i_buf     avg i(Vbuf)    from=5n to={ten}
.meas tran i_div_off avg i(Vdiv)    from=5n to={ten}
.meas tran i_div_on  avg i(Vdiv)    from={tg1+5n} to={tc1}
.meas tran i_cnt_on  avg i(Vcnt)    from={tg1+5n} to={tc1}
.meas tran nbias_off avg v(nbias)   from=5n to={ten}
.meas tran nbias_min min v(nbias)   from={ten} to={tc1}
.csparam stress = {stress}

.control
run
let osc = v(o_p) - v(o_n)
let d0 = v(xdiv8.d0_p) - v(xdiv8.d0_n)
let d1 = v(xdiv8.d1_p) - v(xdiv8.d1_n)
let d2 = v(xdiv8.d2_p) - v(xdiv8.d2_n)
set wr_singlescale
set wr_vecnames
wrdata counter.dat osc d0 d1 d2 gate cnt_clr div_en clk_lg c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 nbias
* every node voltage for the terminal extremes (stress.py), on request
if stress > 0.5
  write counter.raw
end
* batch mode would run the transient again after this block
quit
.endc
.end
