* =============================================================================
* tank_loads.spice            every load the tank carries in the chip
* =============================================================================
* One set of tank lines for the oscillator bench and the loop's tank fits, so
* both judge the same tank. Each block is the real cell with its own next
* stage: pulsegen driving injpair (quiet while inj_en is low and ref is
* held), qdiv with both lane buffers and their 50 fF kit capacitors, elflop
* with its two converters, div8buf into div8's input (estimated wire, div8
* is off outside the count), and ampdet.
*
* Ports: tp tn, the reference into pulsegen, inj_en, inj_weak, wsel0 wsel1
* and amp0 amp1 amp2 (injpair's strength and tail code), en (power), gate
* (div8buf's output gate), clk (ampdet's clock, clk_lg), amp_hi, supplies.

.subckt tank_loads tp tn
+ ref inj_en inj_weak wsel0 wsel1 amp0 amp1 amp2
+ en gate clk amp_hi
+ nbias vdd vdig vss

* ---- injection ----------------------------------------------------------------
xpulse  ref     inj_en  inj_weak pulse_p pulse_n lead_p lead_n  trail_p trail_n
+       refout  nbias   vdd     vdig    vss     pulsegen
xinject tp      tn      pulse_p pulse_n en      inj_weak wsel0  wsel1   amp0    amp1    amp2
+       nbias   vdd     vdig    vss     injpair
xrefw   refout  vss     cparasitic      C=5f

* ---- quadrature divider, lanes and their loads --------------------------------
xqdiv   tp      tn      i_p     i_n     q_p     q_n     nbias   vdd     vss     qdiv
xlanei  i_p     i_n     ck0     ck180   nbias   vdd     vss     lanebuf
xlaneq  q_p     q_n     ck90    ck270   nbias   vdd     vss     lanebuf
xload0  ck0     vss     cap_cmim        w=5.77u l=5.77u m=1
xload1  ck180   vss     cap_cmim        w=5.77u l=5.77u m=1
xload2  ck90    vss     cap_cmim        w=5.77u l=5.77u m=1
xload3  ck270   vss     cap_cmim        w=5.77u l=5.77u m=1

* ---- early/late ---------------------------------------------------------------
xflop   i_p     i_n     q_p     q_n     lead_p  lead_n  trail_p trail_n
+       early_p early_n late_p  late_n  nbias   vdd     vss     elflop
xtoe    early_p early_n early_d nbias   vdd     vdig    vss     cml2cmos
xtol    late_p  late_n  late_d  nbias   vdd     vdig    vss     cml2cmos
xwe     early_d vss     cparasitic      C=5f
xwl     late_d  vss     cparasitic      C=5f

* ---- counter input ------------------------------------------------------------
* div8's input pair estimated as wire: div8 is off outside the count
xdivbuf tp      tn      gate    div_p   div_n   nbias   vdd     vss     div8buf
xdivp   div_p   vss     cparasitic      C=10f
xdivn   div_n   vss     cparasitic      C=10f

* ---- amplitude detector -------------------------------------------------------
xampdet tp      tn      clk     amp_hi  nbias   vdd     vdig    vss     ampdet

.ends tank_loads
