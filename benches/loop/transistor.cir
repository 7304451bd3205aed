nevquad closed loop on transistors, started in lock
* =============================================================================
* transistor.cir                 whole loop on transistors, logic in d_cosim
* =============================================================================
* Every analog block from its schematic, the fine bank with its static units
* merged, the RTL in d_cosim. run.py writes corner.spice (models, cells) and
* loop_params.spice (the .param lines below) into the run folder, compiles
* loop_transistor.vvp there with the fitted codes as its presets, and runs
* this deck from that folder.
*
* Parameters from loop_params.spice:
*   vdd_run vdig_run     supplies of the corner
*   tref ref_edge        reference period and edge
*   ref_start            first rising edge of the reference source
*   step_edge step_size  the edge from which the reference moves, and by how much
*   rst_release          host reset released (the logic then drives its codes)
*   fine_non fine_noff   merged fine units held on and off
*   t_avg t_stop         current averaging from t_avg; end of run
*   weak_hold            1: inj_weak held high from a kit buffer (weak locked
*                        mode from the start); 0: the logic's inj_weak
*   step_max             largest time step

.include corner.spice
.include loop_params.spice

* ---- supplies ------------------------------------------------------------------
vvdd    vdd     0       {vdd_run}
vvdig   vdig    0       {vdig_run}
vvbench vbench  0       {vdig_run}
vvss    vss     0       0

* ---- reference: 40 ps edges through two kit inverters ---------------------------
* Two sources, the second moved by step_size; the switch between them falls a
* quarter period before step_edge, where both are low.
vrefa   ref_a   0       pulse(0 {vdig_run} {ref_start} {ref_edge} {ref_edge} {tref/2-ref_edge} {tref})
vrefb   ref_b   0       pulse(0 {vdig_run} {ref_start+step_size} {ref_edge} {ref_edge} {tref/2-ref_edge} {tref})
bref    ref_src 0       v = time < {step_edge-tref/4} ? v(ref_a) : v(ref_b)
xrefa   ref_inv ref_src vbench  vss     sg13g2_inv_2
xrefb   ref     ref_inv vbench  vss     sg13g2_inv_4
xrefw   ref     vss     cparasitic C=20f

* ---- host reset through a kit buffer ----------------------------------------------
vrst    rst_src 0       pwl(0 0 {rst_release} 0 {rst_release+ref_edge} {vdig_run})
xrst    rst_n   rst_src vbench  vss     sg13g2_buf_1

* ---- injection held on ----------------------------------------------------------
* The run starts in lock, before the logic leaves reset (its second logic
* cycle) and turns injection on; pulsegen's inj_en is held high from a kit
* buffer, and the logic's own inj_en drives only a bridge.
xinj    inj_en  vbench  vbench  vss     sg13g2_buf_1

* ---- IP ------------------------------------------------------------------------------
xcore   tp      tn
+       ref     vdig    rst_n   inj_en
+       coarse0 coarse1 coarse2 coarse3 coarse4
+       cnt_gate cnt_clr
+       clk_lg  early   late    ref_ok
+       count0  count1  count2  count3  count4  count5  count6
+       count7  count8  count9  count10 count11 count12
+       ck0     ck180   ck90    ck270
+       coarse5 amp0    amp1    amp2    amp_hi  inj_weak wsel0  wsel1   div_en
+       nbias   vdd     vdig    vss     nevquad_core
vs_fine s_fine  vss     0
vd_fine vdig    d_fine  0
xfine   tp      tn
+       fine0   fine1   fine2   fine3   fine4   fine5   fine6   fine7
+       fine8   fine9   fine10  fine11  fine12  fine13  fine14  fine15
+       vdd     d_fine  s_fine  bank_fine_merged non={fine_non} noff={fine_noff}

* ---- lane loads: 50 fF kit MIM a side -----------------------------------------------
xload0  ck0     vss     cap_cmim w=5.77u l=5.77u m=1
xload1  ck180   vss     cap_cmim w=5.77u l=5.77u m=1
xload2  ck90    vss     cap_cmim w=5.77u l=5.77u m=1
xload3  ck270   vss     cap_cmim w=5.77u l=5.77u m=1

* ---- logic in d_cosim, bridges at its ports only ---------------------------------
alogicin [clk_lg rst_n ref_ok early late amp_hi
+        count12 count11 count10 count9 count8 count7 count6
+        count5 count4 count3 count2 count1 count0]
+       [clk_d rst_n_d ref_ok_d early_d late_d amp_hi_d
+        count12_d count11_d count10_d count9_d count8_d count7_d count6_d
+        count5_d count4_d count3_d count2_d count1_d count0_d] to_logic
.model to_logic adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
* delay: clock to output of a kit flip-flop, about 200 ps
alogic  [clk_d rst_n_d ref_ok_d early_d late_d amp_hi_d
+        count12_d count11_d count10_d count9_d count8_d count7_d count6_d
+        count5_d count4_d count3_d count2_d count1_d count0_d]
+       [coarse5_d coarse4_d coarse3_d coarse2_d coarse1_d coarse0_d
+        inj_en_d inj_weak_d cnt_gate_d cnt_clr_d div_en_d lock_d lol_d cal_fail_d
+        amp2_d amp1_d amp0_d wsel1_d wsel0_d
+        units7_d units6_d units5_d units4_d units3_d units2_d units1_d units0_d
+        fine15_d fine14_d fine13_d fine12_d fine11_d fine10_d fine9_d fine8_d
+        fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d
+        held_ok_d] nevquad_logic
.model nevquad_logic d_cosim simulation="ivlng" sim_args=["loop_transistor.vvp"] delay=200p

* ---- logic outputs -----------------------------------------------------------------------
* The banks buffer their own controls; the other outputs go through kit
* buffers, as the bank drivers in the chip.
alogicout [coarse5_d coarse4_d coarse3_d coarse2_d coarse1_d coarse0_d
+        fine15_d fine14_d fine13_d fine12_d fine11_d fine10_d fine9_d fine8_d
+        fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d
+        inj_weak_d cnt_gate_d cnt_clr_d div_en_d amp2_d amp1_d amp0_d wsel1_d wsel0_d]
+       [coarse5 coarse4 coarse3 coarse2 coarse1 coarse0
+        fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8
+        fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+        inj_weak_a cnt_gate_a cnt_clr_a div_en_a amp2_a amp1_a amp0_a wsel1_a wsel0_a]
+       from_logic
* inj_weak: the logic's, or held high with weak_hold (the logic reaches its
* locked mode only some hundred ns after reset; the deck starts there)
binjw   inj_weak_s 0            v = {weak_hold} > 0.5 ? {vdig_run} : v(inj_weak_a)
xdrv0   inj_weak  inj_weak_s  vdig    vss     sg13g2_buf_1
xdrv1   cnt_gate  cnt_gate_a  vdig    vss     sg13g2_buf_1
xdrv2   cnt_clr   cnt_clr_a   vdig    vss     sg13g2_buf_1
xdrv3   div_en    div_en_a    vdig    vss     sg13g2_buf_1
xdrv4   amp2      amp2_a      vdig    vss     sg13g2_buf_1
xdrv5   amp1      amp1_a      vdig    vss     sg13g2_buf_1
xdrv6   amp0      amp0_a      vdig    vss     sg13g2_buf_1
xdrv7   wsel1     wsel1_a     vdig    vss     sg13g2_buf_1
xdrv8   wsel0     wsel0_a     vdig    vss     sg13g2_buf_1
* read back only: lock, the logic's own inj_en, and the merged units' check
alogicrd [lock_d inj_en_d held_ok_d] [lock_r inj_en_r held_ok] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdig_run} out_undef={vdig_run/2}
+       t_rise=50p t_fall=50p

* ---- run -----------------------------------------------------------------------------------
* start-up kick: charge across the tank, no current in the coil, as fit.cir
* (an initial condition on tp and tn stalls the time step at fast: 1.9e-24 s
* at 15 ps, build/wip/design/loop_fast); the tank then rises through zero
* 36.0 to 36.3 ps after t = 0 and every period after (the fit runs of the
* sign-off run of 33c8b06 at the codes near 12.8 GHz, every corner)
ikick   tp      tn      pwl(0 0 5e-12 10e-3 25e-12 10e-3 30e-12 0)
* bridge and source breakpoints a rounding error apart stall the step
* KLU: the tank's crossings as SPARSE to 0.02 ps and the supply currents to
* 0.01 % over 5 ns at tt, 23 % less CPU; passes its start at fast
* (build/wip/design/trklu_*)
.options method=trap minbreak=1e-14 klu
.tran {step_max} {t_stop} 0 {step_max}

* ---- block currents, averaged from t_avg: return to vss, draw from vdig -------------
.meas tran i_vdd      avg i(vvdd)                from={t_avg} to={t_stop}
.meas tran i_vdig     avg i(vvdig)               from={t_avg} to={t_stop}
.meas tran s_bias     avg i(v.xcore.vs_bias)     from={t_avg} to={t_stop}
.meas tran s_tank     avg i(v.xcore.vs_tank)     from={t_avg} to={t_stop}
.meas tran d_tank     avg i(v.xcore.vd_tank)     from={t_avg} to={t_stop}
.meas tran s_ampdet   avg i(v.xcore.vs_amp)      from={t_avg} to={t_stop}
.meas tran d_ampdet   avg i(v.xcore.vd_amp)      from={t_avg} to={t_stop}
.meas tran s_pulsegen avg i(v.xcore.vs_pulse)    from={t_avg} to={t_stop}
.meas tran d_pulsegen avg i(v.xcore.vd_pulse)    from={t_avg} to={t_stop}
.meas tran s_injpair  avg i(v.xcore.vs_inj)      from={t_avg} to={t_stop}
.meas tran d_injpair  avg i(v.xcore.vd_inj)      from={t_avg} to={t_stop}
.meas tran s_qdiv     avg i(v.xcore.vs_qdiv)     from={t_avg} to={t_stop}
.meas tran s_lanei    avg i(v.xcore.vs_lanei)    from={t_avg} to={t_stop}
.meas tran s_laneq    avg i(v.xcore.vs_laneq)    from={t_avg} to={t_stop}
.meas tran s_elflop   avg i(v.xcore.vs_flop)     from={t_avg} to={t_stop}
.meas tran s_toearly  avg i(v.xcore.vs_toe)      from={t_avg} to={t_stop}
.meas tran d_toearly  avg i(v.xcore.vd_toe)      from={t_avg} to={t_stop}
.meas tran s_tolate   avg i(v.xcore.vs_tol)      from={t_avg} to={t_stop}
.meas tran d_tolate   avg i(v.xcore.vd_tol)      from={t_avg} to={t_stop}
.meas tran s_div8buf  avg i(v.xcore.vs_dbuf)     from={t_avg} to={t_stop}
.meas tran s_div8     avg i(v.xcore.vs_div8)     from={t_avg} to={t_stop}
.meas tran d_div8     avg i(v.xcore.vd_div8)     from={t_avg} to={t_stop}
.meas tran s_tspc     avg i(v.xcore.vs_count)    from={t_avg} to={t_stop}
.meas tran d_tspc     avg i(v.xcore.vd_count)    from={t_avg} to={t_stop}
.meas tran s_refdiv8  avg i(v.xcore.vs_rdiv)     from={t_avg} to={t_stop}
.meas tran d_refdiv8  avg i(v.xcore.vd_rdiv)     from={t_avg} to={t_stop}
.meas tran s_winsync  avg i(v.xcore.vs_sync)     from={t_avg} to={t_stop}
.meas tran d_winsync  avg i(v.xcore.vd_sync)     from={t_avg} to={t_stop}
.meas tran s_refmon   avg i(v.xcore.vs_rmon)     from={t_avg} to={t_stop}
.meas tran d_refmon   avg i(v.xcore.vd_rmon)     from={t_avg} to={t_stop}
.meas tran s_finebank avg i(vs_fine)             from={t_avg} to={t_stop}
.meas tran d_finebank avg i(vd_fine)             from={t_avg} to={t_stop}
.meas tran held_min   min v(held_ok)             from=2n      to={t_stop}

.control
set wr_singlescale
set numdgt=12
run
rusage time
let vd      = v(tp) - v(tn)
let pulse   = v(xcore.pulse_p) - v(xcore.pulse_n)
wrdata loop_transistor.dat vd v(ref) pulse v(xcore.early_d) v(xcore.late_d)
+ v(early) v(late) v(clk_lg) v(xcore.state0) v(xcore.state1) v(xcore.state2)
+ v(xcore.early_p) v(xcore.early_n) v(xcore.late_p) v(xcore.late_n) v(inj_weak)
* quit: in batch mode the .tran card would run a second time
quit
.endc
.end
