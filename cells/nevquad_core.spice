* =============================================================================
* nevquad_core.spice          analog top without the fine bank
* =============================================================================
* The fine bank hangs on tp/tn outside this level: nevquad.spice adds the full
* 128-unit bank, and the closed-loop bench adds the merged bank.
* count[2:0] are the divide-by-8 stages and count[12:3] the TSPC counter.
* Each block returns its current through its own zero-volt source to vss
* (vs_*) and draws vdig through another (vd_*), so a bench reads every
* block's current; a block's vdd current is its vss current less its vdig
* current (an injection pair draws its vdd through the coil, so only its
* return to vss names it).

.subckt nevquad_core tp tn
+ ref en rst_n inj_en
+ c0 c1 c2 c3 c4
+ gate_d clr
+ clk_lg early late ref_ok
+ count0 count1 count2 count3 count4 count5 count6
+ count7 count8 count9 count10 count11 count12
+ ck0 ck180 ck90 ck270
+ c5 amp0 amp1 amp2 amp_hi inj_weak wsel0 wsel1 div_en
+ nbias vdd vdig vss

* ---- current sense ------------------------------------------------------------
vs_bias  s_bias   vss      0
vs_tank  s_tank   vss      0
vd_tank  vdig     d_tank   0
vs_amp   s_amp    vss      0
vd_amp   vdig     d_amp    0
vs_pulse s_pulse  vss      0
vd_pulse vdig     d_pulse  0
vs_inj   s_inj    vss      0
vd_inj   vdig     d_inj    0
vs_qdiv  s_qdiv   vss      0
vs_lanei s_lanei  vss      0
vs_laneq s_laneq  vss      0
vs_flop  s_flop   vss      0
vs_toe   s_toe    vss      0
vd_toe   vdig     d_toe    0
vs_tol   s_tol    vss      0
vd_tol   vdig     d_tol    0
vs_dbuf  s_dbuf   vss      0
vs_div8  s_div8   vss      0
vd_div8  vdig     d_div8   0
vs_count s_count  vss      0
vd_count vdig     d_count  0
vs_rdiv  s_rdiv   vss      0
vd_rdiv  vdig     d_rdiv   0
vs_sync  s_sync   vss      0
vd_sync  vdig     d_sync   0
vs_rmon  s_rmon   vss      0
vd_rmon  vdig     d_rmon   0

* ---- bias ---------------------------------------------------------------------
xbias    en       nbias    vdd      s_bias   bias

* ---- tank ---------------------------------------------------------------------
xtank    tp       tn       c0       c1       c2       c3       c4       c5
+        amp0     amp1     amp2     en       nbias    vdd      d_tank   s_tank
+        tank_core
xampdet  tp       tn       clk_lg   amp_hi   nbias    vdd      d_amp    s_amp
+        ampdet

* ---- injection ----------------------------------------------------------------
* injpair's en is a power-down only; injection is turned off at pulsegen
xpulse   ref      inj_en   inj_weak pulse_p  pulse_n  lead_p   lead_n   trail_p
+        trail_n  refout   nbias    vdd      d_pulse  s_pulse  pulsegen
xinject  tp       tn       pulse_p  pulse_n  en       inj_weak wsel0    wsel1
+        amp0     amp1     amp2     nbias    vdd      d_inj    s_inj    injpair

* ---- quadrature divider and lanes ---------------------------------------------
xqdiv    tp       tn       i_p      i_n      q_p      q_n      nbias    vdd
+        s_qdiv   qdiv
xlanei   i_p      i_n      ck0      ck180    nbias    vdd      s_lanei  lanebuf
xlaneq   q_p      q_n      ck90     ck270    nbias    vdd      s_laneq  lanebuf

* ---- early/late ---------------------------------------------------------------
xflop    i_p      i_n      q_p      q_n      lead_p   lead_n   trail_p  trail_n
+        early_p  early_n  late_p   late_n   nbias    vdd      s_flop   elflop
xtoearly early_p  early_n  early_d  nbias    vdd      d_toe    s_toe    cml2cmos
xtolate  late_p   late_n   late_d   nbias    vdd      d_tol    s_tol    cml2cmos

* ---- counter path -------------------------------------------------------------
* the window gate into div8buf: held open two buffer delays longer (div8buf
* starts passing the clock about 110 ps later than it stops), then a fast
* edge at div8buf's pass switch
xgated1  gate_1   gate     d_div8   s_div8   sg13g2_buf_1
xgated2  gate_2   gate_1   d_div8   s_div8   sg13g2_buf_1
* gate or its delayed copy: a kit mux selecting vdig while gate is high
xgateor  gate_s   gate_2   d_div8   gate     d_div8   s_div8   sg13g2_mux2_1
xgatebuf gate_b   gate_s   d_div8   s_div8   sg13g2_buf_4
xdivbuf  tp       tn       gate_b   div_p    div_n    nbias    vdd      s_dbuf
+        div8buf
xdiv8    div_p    div_n    clr      div_en   count0   count1   count2   nbias
+        vdd      d_div8   s_div8   div8
xcount   count2   clr      count3   count4   count5   count6   count7   count8
+        count9   count10  count11  count12  d_count  s_count  tspc_cnt

* ---- reference timing ---------------------------------------------------------
xrefdiv  ref      rst_n    clk_lg   state0   state1   state2   d_rdiv   s_rdiv
+        refdiv8
xsync    ref      state0   state1   state2   gate_d   early_d  late_d   gate
+        early    late     d_sync   s_sync   winsync
xrefmon  refout   ref_ok   d_rmon   s_rmon   refmon

.ends nevquad_core
