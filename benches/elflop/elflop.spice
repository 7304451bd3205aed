nevquad elflop bench: decisions on the real tank
* =============================================================================
* elflop.spice                   elflop's decisions on a drifting tank
* =============================================================================
* The tank at fixed codes with every load it has in the chip (the shared
* tank_loads: pulsegen into injpair, qdiv with both lanes, elflop with its
* two converters, div8buf, ampdet). The reference runs and pulsegen's
* strobes run, the pulses are off (inj_en low) after the first periods,
* which give the pulse centre, and the tank is detuned by
* a few coarse steps, so it slides across the strobes by several ps a
* reference period: over the run it passes more than two tank periods,
* which takes elflop through both states of the divider. run.py writes
* corner.spice and elflop_params.spice into the run folder and runs this
* deck there.
*
* Parameters from elflop_params.spice:
*   vdd_run vdig_run       supplies of the corner
*   c0v ... c5v            coarse code, each bit 0 or vdig_run
*   amp0v amp1v amp2v      tail DAC code, each bit 0 or vdig_run
*   fw0v ... fw15v         the 16 window units of the fine bank
*   fine_non fine_noff     merged fine units held on and off
*   weak                   inj_weak: 1 locked-mode strobes, 0 strong
*   pulses_until           inj_en high until then, low after
*   tref ref_edge ref_start reference period, edges, first rising edge
*   t_stop step_max        end of run, largest time step

.include corner.spice
.include elflop_params.spice

* ---- supplies ------------------------------------------------------------------
vvdd    vdd     0       {vdd_run}
vvdig   vdig    0       {vdig_run}
vvbench vbench  0       {vdig_run}
vvss    vss     0       0

* ---- bias and static controls --------------------------------------------------
xbias   vdig    nbias   vdd     vss     bias
vc0     c0      0       {c0v}
vc1     c1      0       {c1v}
vc2     c2      0       {c2v}
vc3     c3      0       {c3v}
vc4     c4      0       {c4v}
vc5     c5      0       {c5v}
vamp0   amp0    0       {amp0v}
vamp1   amp1    0       {amp1v}
vamp2   amp2    0       {amp2v}
vfw0    fw0     0       {fw0v}
vfw1    fw1     0       {fw1v}
vfw2    fw2     0       {fw2v}
vfw3    fw3     0       {fw3v}
vfw4    fw4     0       {fw4v}
vfw5    fw5     0       {fw5v}
vfw6    fw6     0       {fw6v}
vfw7    fw7     0       {fw7v}
vfw8    fw8     0       {fw8v}
vfw9    fw9     0       {fw9v}
vfw10   fw10    0       {fw10v}
vfw11   fw11    0       {fw11v}
vfw12   fw12    0       {fw12v}
vfw13   fw13    0       {fw13v}
vfw14   fw14    0       {fw14v}
vfw15   fw15    0       {fw15v}

* ---- tank ------------------------------------------------------------------------
xtank   tp      tn      c0      c1      c2      c3      c4      c5
+       amp0    amp1    amp2    vdig    nbias   vdd     vdig    vss     tank_core
xfine   tp      tn
+       fw0     fw1     fw2     fw3     fw4     fw5     fw6     fw7
+       fw8     fw9     fw10    fw11    fw12    fw13    fw14    fw15
+       vdd     vdig    vss     bank_fine_merged non={fine_non} noff={fine_noff}

* ---- tank loads: the chip's, shared with the osc and inj benches -----------------
xloads  tp      tn      ref     inj_en  inj_weak vss    vss     amp0    amp1    amp2
+       vdig    vss     vss     amp_hi  nbias   vdd     vdig    vss     tank_loads

* ---- logic controls through kit buffers ------------------------------------------
vinj    inj_src 0       pwl(0 {vdig_run} {pulses_until} {vdig_run} {pulses_until+50p} 0)
xinjb   inj_en  inj_src vbench  vss     sg13g2_buf_1
vweak   weak_src 0      {weak*vdig_run}
xweakb  inj_weak weak_src vbench vss    sg13g2_buf_1

* ---- reference: 40 ps edges through two kit inverters ------------------------------
vrefa   ref_src 0       pulse(0 {vdig_run} {ref_start} {ref_edge} {ref_edge} {tref/2-ref_edge} {tref})
xrefa   ref_inv ref_src vbench  vss     sg13g2_inv_2
xrefb   ref     ref_inv vbench  vss     sg13g2_inv_4
xrefw   ref     vss     cparasitic C=20f

* ---- run ---------------------------------------------------------------------------------
* start-up kick: charge across the tank, no current in the coil
ikick   tp      tn      pwl(0 0 5e-12 10e-3 25e-12 10e-3 30e-12 0)
.options method=trap minbreak=1e-14 klu
.tran {step_max} {t_stop} 0 {step_max}

.control
set wr_singlescale
set numdgt=12
run
rusage time
let vd    = v(tp) - v(tn)
let early_cml = v(xloads.early_p) - v(xloads.early_n)
let late_cml  = v(xloads.late_p) - v(xloads.late_n)
let lead  = v(xloads.lead_p) - v(xloads.lead_n)
let trail = v(xloads.trail_p) - v(xloads.trail_n)
let pulse = v(xloads.pulse_p) - v(xloads.pulse_n)
wrdata elflop.dat vd v(ref) v(xloads.early_d) v(xloads.late_d) pulse early_cml late_cml lead trail
* quit: in batch mode the .tran card would run a second time
quit
.endc
.end
