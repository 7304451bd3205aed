v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {elflop.sch  early/late decisions on the re-derived tank phase} -800 -1400 0 0 0.4 0.4 {}
C {devices/ipin.sym} -800 -1300 0 0 {name=p1 lab=i_p}
C {devices/ipin.sym} -800 -1260 0 0 {name=p2 lab=i_n}
C {devices/ipin.sym} -800 -1220 0 0 {name=p3 lab=q_p}
C {devices/ipin.sym} -800 -1180 0 0 {name=p4 lab=q_n}
C {devices/ipin.sym} -800 -1140 0 0 {name=p5 lab=lead_p}
C {devices/ipin.sym} -800 -1100 0 0 {name=p6 lab=lead_n}
C {devices/ipin.sym} -800 -1060 0 0 {name=p7 lab=trail_p}
C {devices/ipin.sym} -800 -1020 0 0 {name=p8 lab=trail_n}
C {devices/opin.sym} -700 -980 0 0 {name=p9 lab=early_p}
C {devices/opin.sym} -700 -940 0 0 {name=p10 lab=early_n}
C {devices/opin.sym} -700 -900 0 0 {name=p11 lab=late_p}
C {devices/opin.sym} -700 -860 0 0 {name=p12 lab=late_n}
C {devices/ipin.sym} -800 -820 0 0 {name=p13 lab=nbias}
C {devices/iopin.sym} -800 -780 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -800 -740 0 0 {name=p15 lab=vss}
T {qdiv: I toggles at the tank's rising crossing (vd = tp - tn),} -800 -620 0 0 0.2 0.2 {}
T {Q at its falling crossing; in lock the falling crossing sits at} -800 -600 0 0 0.2 0.2 {}
T {the pulse's leading edge and the rising one at its trailing edge.} -800 -580 0 0 0.2 0.2 {}
T {So the leading strobe samples Q and the trailing strobe samples I. The} -800 -560 0 0 0.2 0.2 {}
T {divider's state (which way that edge goes, set at power-up) is} -800 -540 0 0 0.2 0.2 {}
T {taken from the other phase at the same strobe: each decision is} -800 -520 0 0 0.2 0.2 {}
T {the XNOR of the two samples, i.e. I XNOR Q (the tank re-derived,} -800 -500 0 0 0.2 0.2 {}
T {rising at Q's edges, falling at I's) sampled at the strobe:} -800 -480 0 0 0.2 0.2 {}
T {early = (I xnor Q) at lead, late = (I xnor Q) at trail.} -800 -460 0 0 0.2 0.2 {}
T {Each of I and Q carries one decision master and one state master,} -800 -440 0 0 0.2 0.2 {}
T {so the divider sees equal loads on both phases.} -800 -420 0 0 0.2 0.2 {}
T {early: lead strobe; early = (Q at lead) xnor (I at lead)} 0 -1300 0 0 0.3 0.3 {}
T {injection-pair replica: Nx=1 at 0.5 mA; 700 ohm loads for 0.35 V} 0 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -1180 0 0 {name=R11 w=0.5e-6 l=1.09e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 0 -1210 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 -1150 0 0 {name=l2 lab=e_r1n}
C {sg13g2_pr/rppd.sym} 100 -1180 0 0 {name=R12 w=0.5e-6 l=1.09e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 100 -1210 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 100 -1150 0 0 {name=l4 lab=e_r1p}
C {sg13g2_pr/npn13G2.sym} 0 -1060 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -1090 0 0 {name=l5 lab=e_r1n}
C {devices/lab_pin.sym} -20 -1060 0 0 {name=l6 lab=lead_p}
C {devices/lab_pin.sym} 20 -1030 0 0 {name=l7 lab=e_e1}
C {devices/lab_pin.sym} 20 -1060 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 -1060 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 -1090 0 0 {name=l9 lab=e_r1p}
C {devices/lab_pin.sym} 80 -1060 0 0 {name=l10 lab=lead_n}
C {devices/lab_pin.sym} 120 -1030 0 0 {name=l11 lab=e_e1}
C {devices/lab_pin.sym} 120 -1060 0 0 {name=l12 lab=vss}
T {tail: 5 units; junction areas from w and ng (pre-layout)} 200 -1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -1000 0 0 {name=M11 l=0.5u w=2u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -1030 0 0 {name=l13 lab=e_e1}
C {devices/lab_pin.sym} 180 -1000 0 0 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 220 -970 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 -1000 0 0 {name=l16 lab=vss}
T {clock level shift: 4.3 kohm at 118 uA to near 0.8 V; bypass MIM 12 um,} 400 -1300 0 0 0.2 0.2 {}
T {about 9x the clock gates it drives (13 um a side over both flops): the edge passes whole, no slow tail that moves with the corner} 400 -1280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -1180 0 0 {name=R17 w=0.5e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 400 -1210 0 0 {name=l17 lab=e_r1p}
C {devices/lab_pin.sym} 400 -1150 0 0 {name=l18 lab=e_gp}
C {sg13g2_pr/rppd.sym} 500 -1180 0 0 {name=R18 w=0.5e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 500 -1210 0 0 {name=l19 lab=e_r1n}
C {devices/lab_pin.sym} 500 -1150 0 0 {name=l20 lab=e_gn}
C {sg13g2_pr/cap_cmim.sym} 600 -1180 0 0 {name=C13 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -1210 0 0 {name=l21 lab=e_r1p}
C {devices/lab_pin.sym} 600 -1150 0 0 {name=l22 lab=e_gp}
C {sg13g2_pr/cap_cmim.sym} 700 -1180 0 0 {name=C14 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -1210 0 0 {name=l23 lab=e_r1n}
C {devices/lab_pin.sym} 700 -1150 0 0 {name=l24 lab=e_gn}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -1060 0 0 {name=M15 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -1090 0 0 {name=l25 lab=e_gp}
C {devices/lab_pin.sym} 380 -1060 0 0 {name=l26 lab=nbias}
C {devices/lab_pin.sym} 420 -1030 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 420 -1060 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -1060 0 0 {name=M16 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -1090 0 0 {name=l29 lab=e_gn}
C {devices/lab_pin.sym} 480 -1060 0 0 {name=l30 lab=nbias}
C {devices/lab_pin.sym} 520 -1030 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 520 -1060 0 0 {name=l32 lab=vss}
T {decision flop: samples Q, the phase that turns at this strobe} 0 -960 0 0 0.25 0.25 {}
T {master, transparent while the strobe is low; 1.17 kohm at 0.3 mA} 0 -940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -880 0 0 {name=R110 w=0.5e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 0 -910 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 0 -850 0 0 {name=l34 lab=ed_mp}
C {sg13g2_pr/rppd.sym} 100 -880 0 0 {name=R111 w=0.5e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 100 -910 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 100 -850 0 0 {name=l36 lab=ed_mn}
C {sg13g2_pr/npn13G2.sym} 0 -780 0 0 {name=Q110 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -810 0 0 {name=l37 lab=ed_mn}
C {devices/lab_pin.sym} -20 -780 0 0 {name=l38 lab=q_p}
C {devices/lab_pin.sym} 20 -750 0 0 {name=l39 lab=ed_emd}
C {devices/lab_pin.sym} 20 -780 0 0 {name=l40 lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 -780 0 0 {name=Q111 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 -810 0 0 {name=l41 lab=ed_mp}
C {devices/lab_pin.sym} 80 -780 0 0 {name=l42 lab=q_n}
C {devices/lab_pin.sym} 120 -750 0 0 {name=l43 lab=ed_emd}
C {devices/lab_pin.sym} 120 -780 0 0 {name=l44 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 -780 0 0 {name=Q112 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 -810 0 0 {name=l45 lab=ed_mn}
C {devices/lab_pin.sym} 180 -780 0 0 {name=l46 lab=ed_mp}
C {devices/lab_pin.sym} 220 -750 0 0 {name=l47 lab=ed_emh}
C {devices/lab_pin.sym} 220 -780 0 0 {name=l48 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 -780 0 0 {name=Q113 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 -810 0 0 {name=l49 lab=ed_mp}
C {devices/lab_pin.sym} 280 -780 0 0 {name=l50 lab=ed_mn}
C {devices/lab_pin.sym} 320 -750 0 0 {name=l51 lab=ed_emh}
C {devices/lab_pin.sym} 320 -780 0 0 {name=l52 lab=vss}
T {clock pair, 6 um; tail 3 units} 0 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -660 0 0 {name=M110 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -690 0 0 {name=l53 lab=ed_emd}
C {devices/lab_pin.sym} -20 -660 0 0 {name=l54 lab=e_gn}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l55 lab=ed_tm}
C {devices/lab_pin.sym} 20 -660 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -660 0 0 {name=M111 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -690 0 0 {name=l57 lab=ed_emh}
C {devices/lab_pin.sym} 180 -660 0 0 {name=l58 lab=e_gp}
C {devices/lab_pin.sym} 220 -630 0 0 {name=l59 lab=ed_tm}
C {devices/lab_pin.sym} 220 -660 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -580 0 0 {name=M112 l=0.5u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -610 0 0 {name=l61 lab=ed_tm}
C {devices/lab_pin.sym} 80 -580 0 0 {name=l62 lab=nbias}
C {devices/lab_pin.sym} 120 -550 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 120 -580 0 0 {name=l64 lab=vss}
T {slave, transparent while the strobe is high: one unit, 3.5 kohm for} 0 -520 0 0 0.2 0.2 {}
T {0.3 V, clock pair 2 um (a third of the old gate load on the strobe);} 0 -500 0 0 0.2 0.2 {}
T {it drives only the XNOR and has a reference period to settle} 0 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -420 0 0 {name=R112 w=0.5e-6 l=6.52e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 0 -450 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 0 -390 0 0 {name=l66 lab=ed_p}
C {sg13g2_pr/rppd.sym} 100 -420 0 0 {name=R113 w=0.5e-6 l=6.52e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 100 -450 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 100 -390 0 0 {name=l68 lab=ed_n}
C {sg13g2_pr/npn13G2.sym} 0 -320 0 0 {name=Q114 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -350 0 0 {name=l69 lab=ed_n}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l70 lab=ed_mp}
C {devices/lab_pin.sym} 20 -290 0 0 {name=l71 lab=ed_esd}
C {devices/lab_pin.sym} 20 -320 0 0 {name=l72 lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 -320 0 0 {name=Q115 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 -350 0 0 {name=l73 lab=ed_p}
C {devices/lab_pin.sym} 80 -320 0 0 {name=l74 lab=ed_mn}
C {devices/lab_pin.sym} 120 -290 0 0 {name=l75 lab=ed_esd}
C {devices/lab_pin.sym} 120 -320 0 0 {name=l76 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 -320 0 0 {name=Q116 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 -350 0 0 {name=l77 lab=ed_n}
C {devices/lab_pin.sym} 180 -320 0 0 {name=l78 lab=ed_p}
C {devices/lab_pin.sym} 220 -290 0 0 {name=l79 lab=ed_esh}
C {devices/lab_pin.sym} 220 -320 0 0 {name=l80 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 -320 0 0 {name=Q117 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 -350 0 0 {name=l81 lab=ed_p}
C {devices/lab_pin.sym} 280 -320 0 0 {name=l82 lab=ed_n}
C {devices/lab_pin.sym} 320 -290 0 0 {name=l83 lab=ed_esh}
C {devices/lab_pin.sym} 320 -320 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M113 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l85 lab=ed_esd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l86 lab=e_gp}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l87 lab=ed_ts}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M114 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l89 lab=ed_esh}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l90 lab=e_gn}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l91 lab=ed_ts}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -120 0 0 {name=M115 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -150 0 0 {name=l93 lab=ed_ts}
C {devices/lab_pin.sym} 80 -120 0 0 {name=l94 lab=nbias}
C {devices/lab_pin.sym} 120 -90 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 120 -120 0 0 {name=l96 lab=vss}
T {state flop: samples I, steady at this strobe (divider state)} 500 -960 0 0 0.25 0.25 {}
T {master: 2 units, 1.75 kohm for 0.35 V; it settles within 20 ps of the phase's edge, half its steady window} 500 -940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -880 0 0 {name=R150 w=0.5e-6 l=3.13e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 500 -910 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 500 -850 0 0 {name=l98 lab=es_mp}
C {sg13g2_pr/rppd.sym} 600 -880 0 0 {name=R151 w=0.5e-6 l=3.13e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 600 -910 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 600 -850 0 0 {name=l100 lab=es_mn}
C {sg13g2_pr/npn13G2.sym} 500 -780 0 0 {name=Q150 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 520 -810 0 0 {name=l101 lab=es_mn}
C {devices/lab_pin.sym} 480 -780 0 0 {name=l102 lab=i_p}
C {devices/lab_pin.sym} 520 -750 0 0 {name=l103 lab=es_emd}
C {devices/lab_pin.sym} 520 -780 0 0 {name=l104 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 -780 0 0 {name=Q151 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 -810 0 0 {name=l105 lab=es_mp}
C {devices/lab_pin.sym} 580 -780 0 0 {name=l106 lab=i_n}
C {devices/lab_pin.sym} 620 -750 0 0 {name=l107 lab=es_emd}
C {devices/lab_pin.sym} 620 -780 0 0 {name=l108 lab=vss}
C {sg13g2_pr/npn13G2.sym} 700 -780 0 0 {name=Q152 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 720 -810 0 0 {name=l109 lab=es_mn}
C {devices/lab_pin.sym} 680 -780 0 0 {name=l110 lab=es_mp}
C {devices/lab_pin.sym} 720 -750 0 0 {name=l111 lab=es_emh}
C {devices/lab_pin.sym} 720 -780 0 0 {name=l112 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 -780 0 0 {name=Q153 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 -810 0 0 {name=l113 lab=es_mp}
C {devices/lab_pin.sym} 780 -780 0 0 {name=l114 lab=es_mn}
C {devices/lab_pin.sym} 820 -750 0 0 {name=l115 lab=es_emh}
C {devices/lab_pin.sym} 820 -780 0 0 {name=l116 lab=vss}
T {clock pair, 3 um (steers 0.2 mA on the 0.38 V clock); tail 2 units} 500 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -660 0 0 {name=M150 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -690 0 0 {name=l117 lab=es_emd}
C {devices/lab_pin.sym} 480 -660 0 0 {name=l118 lab=e_gn}
C {devices/lab_pin.sym} 520 -630 0 0 {name=l119 lab=es_tm}
C {devices/lab_pin.sym} 520 -660 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -660 0 0 {name=M151 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -690 0 0 {name=l121 lab=es_emh}
C {devices/lab_pin.sym} 680 -660 0 0 {name=l122 lab=e_gp}
C {devices/lab_pin.sym} 720 -630 0 0 {name=l123 lab=es_tm}
C {devices/lab_pin.sym} 720 -660 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -580 0 0 {name=M152 l=0.5u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -610 0 0 {name=l125 lab=es_tm}
C {devices/lab_pin.sym} 580 -580 0 0 {name=l126 lab=nbias}
C {devices/lab_pin.sym} 620 -550 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 620 -580 0 0 {name=l128 lab=vss}
T {slave, transparent while the strobe is high: one unit, 3.5 kohm for} 500 -520 0 0 0.2 0.2 {}
T {0.3 V, clock pair 2 um (a third of the old gate load on the strobe);} 500 -500 0 0 0.2 0.2 {}
T {it drives only the XNOR and has a reference period to settle} 500 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -420 0 0 {name=R152 w=0.5e-6 l=6.52e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 500 -450 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 500 -390 0 0 {name=l130 lab=es_p}
C {sg13g2_pr/rppd.sym} 600 -420 0 0 {name=R153 w=0.5e-6 l=6.52e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 600 -450 0 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 600 -390 0 0 {name=l132 lab=es_n}
C {sg13g2_pr/npn13G2.sym} 500 -320 0 0 {name=Q154 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 520 -350 0 0 {name=l133 lab=es_n}
C {devices/lab_pin.sym} 480 -320 0 0 {name=l134 lab=es_mp}
C {devices/lab_pin.sym} 520 -290 0 0 {name=l135 lab=es_esd}
C {devices/lab_pin.sym} 520 -320 0 0 {name=l136 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 -320 0 0 {name=Q155 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 -350 0 0 {name=l137 lab=es_p}
C {devices/lab_pin.sym} 580 -320 0 0 {name=l138 lab=es_mn}
C {devices/lab_pin.sym} 620 -290 0 0 {name=l139 lab=es_esd}
C {devices/lab_pin.sym} 620 -320 0 0 {name=l140 lab=vss}
C {sg13g2_pr/npn13G2.sym} 700 -320 0 0 {name=Q156 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 720 -350 0 0 {name=l141 lab=es_n}
C {devices/lab_pin.sym} 680 -320 0 0 {name=l142 lab=es_p}
C {devices/lab_pin.sym} 720 -290 0 0 {name=l143 lab=es_esh}
C {devices/lab_pin.sym} 720 -320 0 0 {name=l144 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 -320 0 0 {name=Q157 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 -350 0 0 {name=l145 lab=es_p}
C {devices/lab_pin.sym} 780 -320 0 0 {name=l146 lab=es_n}
C {devices/lab_pin.sym} 820 -290 0 0 {name=l147 lab=es_esh}
C {devices/lab_pin.sym} 820 -320 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 0 {name=M153 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 0 {name=l149 lab=es_esd}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l150 lab=e_gp}
C {devices/lab_pin.sym} 520 -170 0 0 {name=l151 lab=es_ts}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -200 0 0 {name=M154 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 0 {name=l153 lab=es_esh}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l154 lab=e_gn}
C {devices/lab_pin.sym} 720 -170 0 0 {name=l155 lab=es_ts}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -120 0 0 {name=M155 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l157 lab=es_ts}
C {devices/lab_pin.sym} 580 -120 0 0 {name=l158 lab=nbias}
C {devices/lab_pin.sym} 620 -90 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l160 lab=vss}
T {state level shift: 6.1 kohm at 82 uA (1 um sink), 0.5 V down: the XNOR's} 1000 -960 0 0 0.2 0.2 {}
T {nmos pair gates near 1.0 V, its tail 0.35 V above vss; static, no bypass} 1000 -940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -880 0 0 {name=R190 w=0.5e-6 l=11.55e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 1000 -910 0 0 {name=l161 lab=es_p}
C {devices/lab_pin.sym} 1000 -850 0 0 {name=l162 lab=ex_gp}
C {sg13g2_pr/rppd.sym} 1100 -880 0 0 {name=R191 w=0.5e-6 l=11.55e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 1100 -910 0 0 {name=l163 lab=es_n}
C {devices/lab_pin.sym} 1100 -850 0 0 {name=l164 lab=ex_gn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -780 0 0 {name=M190 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -810 0 0 {name=l165 lab=ex_gp}
C {devices/lab_pin.sym} 980 -780 0 0 {name=l166 lab=nbias}
C {devices/lab_pin.sym} 1020 -750 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1020 -780 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -780 0 0 {name=M191 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -810 0 0 {name=l169 lab=ex_gn}
C {devices/lab_pin.sym} 1080 -780 0 0 {name=l170 lab=nbias}
C {devices/lab_pin.sym} 1120 -750 0 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} 1120 -780 0 0 {name=l172 lab=vss}
T {XNOR of decision and state: one unit, 3.5 kohm for 0.35 V into cml2cmos;} 1000 -720 0 0 0.2 0.2 {}
T {state high passes the decision, state low inverts it} 1000 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -640 0 0 {name=R192 w=0.5e-6 l=6.52e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 1000 -670 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 1000 -610 0 0 {name=l174 lab=early_p}
C {sg13g2_pr/rppd.sym} 1100 -640 0 0 {name=R193 w=0.5e-6 l=6.52e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 1100 -670 0 0 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 1100 -610 0 0 {name=l176 lab=early_n}
C {sg13g2_pr/npn13G2.sym} 1000 -540 0 0 {name=Q190 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 -570 0 0 {name=l177 lab=early_n}
C {devices/lab_pin.sym} 980 -540 0 0 {name=l178 lab=ed_p}
C {devices/lab_pin.sym} 1020 -510 0 0 {name=l179 lab=ex_a}
C {devices/lab_pin.sym} 1020 -540 0 0 {name=l180 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1100 -540 0 0 {name=Q191 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1120 -570 0 0 {name=l181 lab=early_p}
C {devices/lab_pin.sym} 1080 -540 0 0 {name=l182 lab=ed_n}
C {devices/lab_pin.sym} 1120 -510 0 0 {name=l183 lab=ex_a}
C {devices/lab_pin.sym} 1120 -540 0 0 {name=l184 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 -540 0 0 {name=Q192 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l185 lab=early_n}
C {devices/lab_pin.sym} 1180 -540 0 0 {name=l186 lab=ed_n}
C {devices/lab_pin.sym} 1220 -510 0 0 {name=l187 lab=ex_b}
C {devices/lab_pin.sym} 1220 -540 0 0 {name=l188 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1300 -540 0 0 {name=Q193 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1320 -570 0 0 {name=l189 lab=early_p}
C {devices/lab_pin.sym} 1280 -540 0 0 {name=l190 lab=ed_p}
C {devices/lab_pin.sym} 1320 -510 0 0 {name=l191 lab=ex_b}
C {devices/lab_pin.sym} 1320 -540 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -420 0 0 {name=M192 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -450 0 0 {name=l193 lab=ex_a}
C {devices/lab_pin.sym} 980 -420 0 0 {name=l194 lab=ex_gp}
C {devices/lab_pin.sym} 1020 -390 0 0 {name=l195 lab=ex_t}
C {devices/lab_pin.sym} 1020 -420 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -420 0 0 {name=M193 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -450 0 0 {name=l197 lab=ex_b}
C {devices/lab_pin.sym} 1180 -420 0 0 {name=l198 lab=ex_gn}
C {devices/lab_pin.sym} 1220 -390 0 0 {name=l199 lab=ex_t}
C {devices/lab_pin.sym} 1220 -420 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -340 0 0 {name=M194 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -370 0 0 {name=l201 lab=ex_t}
C {devices/lab_pin.sym} 1080 -340 0 0 {name=l202 lab=nbias}
C {devices/lab_pin.sym} 1120 -310 0 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 1120 -340 0 0 {name=l204 lab=vss}
T {estimated wire: 10 fF on each output, 3 fF on the replica outputs} 1000 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 -200 0 0 {name=Cw11 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1000 -230 0 0 {name=l205 lab=early_p}
C {devices/lab_pin.sym} 1000 -170 0 0 {name=l206 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 -200 0 0 {name=Cw12 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1100 -230 0 0 {name=l207 lab=early_n}
C {devices/lab_pin.sym} 1100 -170 0 0 {name=l208 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 -200 0 0 {name=Cw13 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1200 -230 0 0 {name=l209 lab=e_r1p}
C {devices/lab_pin.sym} 1200 -170 0 0 {name=l210 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 -200 0 0 {name=Cw14 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1300 -230 0 0 {name=l211 lab=e_r1n}
C {devices/lab_pin.sym} 1300 -170 0 0 {name=l212 lab=vss}
T {late: trail strobe; late = (I at trail) xnor (Q at trail)} 1600 -1300 0 0 0.3 0.3 {}
T {injection-pair replica: Nx=1 at 0.5 mA; 700 ohm loads for 0.35 V} 1600 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 -1180 0 0 {name=R21 w=0.5e-6 l=1.09e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 1600 -1210 0 0 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 1600 -1150 0 0 {name=l214 lab=l_r1n}
C {sg13g2_pr/rppd.sym} 1700 -1180 0 0 {name=R22 w=0.5e-6 l=1.09e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 1700 -1210 0 0 {name=l215 lab=vdd}
C {devices/lab_pin.sym} 1700 -1150 0 0 {name=l216 lab=l_r1p}
C {sg13g2_pr/npn13G2.sym} 1600 -1060 0 0 {name=Q21 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1620 -1090 0 0 {name=l217 lab=l_r1n}
C {devices/lab_pin.sym} 1580 -1060 0 0 {name=l218 lab=trail_p}
C {devices/lab_pin.sym} 1620 -1030 0 0 {name=l219 lab=l_e1}
C {devices/lab_pin.sym} 1620 -1060 0 0 {name=l220 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1700 -1060 0 0 {name=Q22 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1720 -1090 0 0 {name=l221 lab=l_r1p}
C {devices/lab_pin.sym} 1680 -1060 0 0 {name=l222 lab=trail_n}
C {devices/lab_pin.sym} 1720 -1030 0 0 {name=l223 lab=l_e1}
C {devices/lab_pin.sym} 1720 -1060 0 0 {name=l224 lab=vss}
T {tail: 5 units; junction areas from w and ng (pre-layout)} 1800 -1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -1000 0 0 {name=M21 l=0.5u w=2u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -1030 0 0 {name=l225 lab=l_e1}
C {devices/lab_pin.sym} 1780 -1000 0 0 {name=l226 lab=nbias}
C {devices/lab_pin.sym} 1820 -970 0 0 {name=l227 lab=vss}
C {devices/lab_pin.sym} 1820 -1000 0 0 {name=l228 lab=vss}
T {clock level shift: 4.3 kohm at 118 uA to near 0.8 V; bypass MIM 12 um,} 2000 -1300 0 0 0.2 0.2 {}
T {about 9x the clock gates it drives (13 um a side over both flops): the edge passes whole, no slow tail that moves with the corner} 2000 -1280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 -1180 0 0 {name=R27 w=0.5e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 2000 -1210 0 0 {name=l229 lab=l_r1p}
C {devices/lab_pin.sym} 2000 -1150 0 0 {name=l230 lab=l_gp}
C {sg13g2_pr/rppd.sym} 2100 -1180 0 0 {name=R28 w=0.5e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 2100 -1210 0 0 {name=l231 lab=l_r1n}
C {devices/lab_pin.sym} 2100 -1150 0 0 {name=l232 lab=l_gn}
C {sg13g2_pr/cap_cmim.sym} 2200 -1180 0 0 {name=C23 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -1210 0 0 {name=l233 lab=l_r1p}
C {devices/lab_pin.sym} 2200 -1150 0 0 {name=l234 lab=l_gp}
C {sg13g2_pr/cap_cmim.sym} 2300 -1180 0 0 {name=C24 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -1210 0 0 {name=l235 lab=l_r1n}
C {devices/lab_pin.sym} 2300 -1150 0 0 {name=l236 lab=l_gn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -1060 0 0 {name=M25 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -1090 0 0 {name=l237 lab=l_gp}
C {devices/lab_pin.sym} 1980 -1060 0 0 {name=l238 lab=nbias}
C {devices/lab_pin.sym} 2020 -1030 0 0 {name=l239 lab=vss}
C {devices/lab_pin.sym} 2020 -1060 0 0 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -1060 0 0 {name=M26 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -1090 0 0 {name=l241 lab=l_gn}
C {devices/lab_pin.sym} 2080 -1060 0 0 {name=l242 lab=nbias}
C {devices/lab_pin.sym} 2120 -1030 0 0 {name=l243 lab=vss}
C {devices/lab_pin.sym} 2120 -1060 0 0 {name=l244 lab=vss}
T {decision flop: samples I, the phase that turns at this strobe} 1600 -960 0 0 0.25 0.25 {}
T {master, transparent while the strobe is low; 1.17 kohm at 0.3 mA} 1600 -940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 -880 0 0 {name=R210 w=0.5e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 1600 -910 0 0 {name=l245 lab=vdd}
C {devices/lab_pin.sym} 1600 -850 0 0 {name=l246 lab=ld_mp}
C {sg13g2_pr/rppd.sym} 1700 -880 0 0 {name=R211 w=0.5e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 1700 -910 0 0 {name=l247 lab=vdd}
C {devices/lab_pin.sym} 1700 -850 0 0 {name=l248 lab=ld_mn}
C {sg13g2_pr/npn13G2.sym} 1600 -780 0 0 {name=Q210 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1620 -810 0 0 {name=l249 lab=ld_mn}
C {devices/lab_pin.sym} 1580 -780 0 0 {name=l250 lab=i_p}
C {devices/lab_pin.sym} 1620 -750 0 0 {name=l251 lab=ld_emd}
C {devices/lab_pin.sym} 1620 -780 0 0 {name=l252 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1700 -780 0 0 {name=Q211 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1720 -810 0 0 {name=l253 lab=ld_mp}
C {devices/lab_pin.sym} 1680 -780 0 0 {name=l254 lab=i_n}
C {devices/lab_pin.sym} 1720 -750 0 0 {name=l255 lab=ld_emd}
C {devices/lab_pin.sym} 1720 -780 0 0 {name=l256 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 -780 0 0 {name=Q212 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 -810 0 0 {name=l257 lab=ld_mn}
C {devices/lab_pin.sym} 1780 -780 0 0 {name=l258 lab=ld_mp}
C {devices/lab_pin.sym} 1820 -750 0 0 {name=l259 lab=ld_emh}
C {devices/lab_pin.sym} 1820 -780 0 0 {name=l260 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1900 -780 0 0 {name=Q213 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1920 -810 0 0 {name=l261 lab=ld_mp}
C {devices/lab_pin.sym} 1880 -780 0 0 {name=l262 lab=ld_mn}
C {devices/lab_pin.sym} 1920 -750 0 0 {name=l263 lab=ld_emh}
C {devices/lab_pin.sym} 1920 -780 0 0 {name=l264 lab=vss}
T {clock pair, 6 um; tail 3 units} 1600 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -660 0 0 {name=M210 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -690 0 0 {name=l265 lab=ld_emd}
C {devices/lab_pin.sym} 1580 -660 0 0 {name=l266 lab=l_gn}
C {devices/lab_pin.sym} 1620 -630 0 0 {name=l267 lab=ld_tm}
C {devices/lab_pin.sym} 1620 -660 0 0 {name=l268 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -660 0 0 {name=M211 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -690 0 0 {name=l269 lab=ld_emh}
C {devices/lab_pin.sym} 1780 -660 0 0 {name=l270 lab=l_gp}
C {devices/lab_pin.sym} 1820 -630 0 0 {name=l271 lab=ld_tm}
C {devices/lab_pin.sym} 1820 -660 0 0 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -580 0 0 {name=M212 l=0.5u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -610 0 0 {name=l273 lab=ld_tm}
C {devices/lab_pin.sym} 1680 -580 0 0 {name=l274 lab=nbias}
C {devices/lab_pin.sym} 1720 -550 0 0 {name=l275 lab=vss}
C {devices/lab_pin.sym} 1720 -580 0 0 {name=l276 lab=vss}
T {slave, transparent while the strobe is high: one unit, 3.5 kohm for} 1600 -520 0 0 0.2 0.2 {}
T {0.3 V, clock pair 2 um (a third of the old gate load on the strobe);} 1600 -500 0 0 0.2 0.2 {}
T {it drives only the XNOR and has a reference period to settle} 1600 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 -420 0 0 {name=R212 w=0.5e-6 l=6.52e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 1600 -450 0 0 {name=l277 lab=vdd}
C {devices/lab_pin.sym} 1600 -390 0 0 {name=l278 lab=ld_p}
C {sg13g2_pr/rppd.sym} 1700 -420 0 0 {name=R213 w=0.5e-6 l=6.52e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 1700 -450 0 0 {name=l279 lab=vdd}
C {devices/lab_pin.sym} 1700 -390 0 0 {name=l280 lab=ld_n}
C {sg13g2_pr/npn13G2.sym} 1600 -320 0 0 {name=Q214 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1620 -350 0 0 {name=l281 lab=ld_n}
C {devices/lab_pin.sym} 1580 -320 0 0 {name=l282 lab=ld_mp}
C {devices/lab_pin.sym} 1620 -290 0 0 {name=l283 lab=ld_esd}
C {devices/lab_pin.sym} 1620 -320 0 0 {name=l284 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1700 -320 0 0 {name=Q215 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1720 -350 0 0 {name=l285 lab=ld_p}
C {devices/lab_pin.sym} 1680 -320 0 0 {name=l286 lab=ld_mn}
C {devices/lab_pin.sym} 1720 -290 0 0 {name=l287 lab=ld_esd}
C {devices/lab_pin.sym} 1720 -320 0 0 {name=l288 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 -320 0 0 {name=Q216 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 -350 0 0 {name=l289 lab=ld_n}
C {devices/lab_pin.sym} 1780 -320 0 0 {name=l290 lab=ld_p}
C {devices/lab_pin.sym} 1820 -290 0 0 {name=l291 lab=ld_esh}
C {devices/lab_pin.sym} 1820 -320 0 0 {name=l292 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1900 -320 0 0 {name=Q217 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1920 -350 0 0 {name=l293 lab=ld_p}
C {devices/lab_pin.sym} 1880 -320 0 0 {name=l294 lab=ld_n}
C {devices/lab_pin.sym} 1920 -290 0 0 {name=l295 lab=ld_esh}
C {devices/lab_pin.sym} 1920 -320 0 0 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -200 0 0 {name=M213 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l297 lab=ld_esd}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l298 lab=l_gp}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l299 lab=ld_ts}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=M214 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -230 0 0 {name=l301 lab=ld_esh}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l302 lab=l_gn}
C {devices/lab_pin.sym} 1820 -170 0 0 {name=l303 lab=ld_ts}
C {devices/lab_pin.sym} 1820 -200 0 0 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -120 0 0 {name=M215 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -150 0 0 {name=l305 lab=ld_ts}
C {devices/lab_pin.sym} 1680 -120 0 0 {name=l306 lab=nbias}
C {devices/lab_pin.sym} 1720 -90 0 0 {name=l307 lab=vss}
C {devices/lab_pin.sym} 1720 -120 0 0 {name=l308 lab=vss}
T {state flop: samples Q, steady at this strobe (divider state)} 2100 -960 0 0 0.25 0.25 {}
T {master: 2 units, 1.75 kohm for 0.35 V; it settles within 20 ps of the phase's edge, half its steady window} 2100 -940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 -880 0 0 {name=R250 w=0.5e-6 l=3.13e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 2100 -910 0 0 {name=l309 lab=vdd}
C {devices/lab_pin.sym} 2100 -850 0 0 {name=l310 lab=ls_mp}
C {sg13g2_pr/rppd.sym} 2200 -880 0 0 {name=R251 w=0.5e-6 l=3.13e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 2200 -910 0 0 {name=l311 lab=vdd}
C {devices/lab_pin.sym} 2200 -850 0 0 {name=l312 lab=ls_mn}
C {sg13g2_pr/npn13G2.sym} 2100 -780 0 0 {name=Q250 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2120 -810 0 0 {name=l313 lab=ls_mn}
C {devices/lab_pin.sym} 2080 -780 0 0 {name=l314 lab=q_p}
C {devices/lab_pin.sym} 2120 -750 0 0 {name=l315 lab=ls_emd}
C {devices/lab_pin.sym} 2120 -780 0 0 {name=l316 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2200 -780 0 0 {name=Q251 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2220 -810 0 0 {name=l317 lab=ls_mp}
C {devices/lab_pin.sym} 2180 -780 0 0 {name=l318 lab=q_n}
C {devices/lab_pin.sym} 2220 -750 0 0 {name=l319 lab=ls_emd}
C {devices/lab_pin.sym} 2220 -780 0 0 {name=l320 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2300 -780 0 0 {name=Q252 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2320 -810 0 0 {name=l321 lab=ls_mn}
C {devices/lab_pin.sym} 2280 -780 0 0 {name=l322 lab=ls_mp}
C {devices/lab_pin.sym} 2320 -750 0 0 {name=l323 lab=ls_emh}
C {devices/lab_pin.sym} 2320 -780 0 0 {name=l324 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 -780 0 0 {name=Q253 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2420 -810 0 0 {name=l325 lab=ls_mp}
C {devices/lab_pin.sym} 2380 -780 0 0 {name=l326 lab=ls_mn}
C {devices/lab_pin.sym} 2420 -750 0 0 {name=l327 lab=ls_emh}
C {devices/lab_pin.sym} 2420 -780 0 0 {name=l328 lab=vss}
T {clock pair, 3 um (steers 0.2 mA on the 0.38 V clock); tail 2 units} 2100 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -660 0 0 {name=M250 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -690 0 0 {name=l329 lab=ls_emd}
C {devices/lab_pin.sym} 2080 -660 0 0 {name=l330 lab=l_gn}
C {devices/lab_pin.sym} 2120 -630 0 0 {name=l331 lab=ls_tm}
C {devices/lab_pin.sym} 2120 -660 0 0 {name=l332 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -660 0 0 {name=M251 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -690 0 0 {name=l333 lab=ls_emh}
C {devices/lab_pin.sym} 2280 -660 0 0 {name=l334 lab=l_gp}
C {devices/lab_pin.sym} 2320 -630 0 0 {name=l335 lab=ls_tm}
C {devices/lab_pin.sym} 2320 -660 0 0 {name=l336 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -580 0 0 {name=M252 l=0.5u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -610 0 0 {name=l337 lab=ls_tm}
C {devices/lab_pin.sym} 2180 -580 0 0 {name=l338 lab=nbias}
C {devices/lab_pin.sym} 2220 -550 0 0 {name=l339 lab=vss}
C {devices/lab_pin.sym} 2220 -580 0 0 {name=l340 lab=vss}
T {slave, transparent while the strobe is high: one unit, 3.5 kohm for} 2100 -520 0 0 0.2 0.2 {}
T {0.3 V, clock pair 2 um (a third of the old gate load on the strobe);} 2100 -500 0 0 0.2 0.2 {}
T {it drives only the XNOR and has a reference period to settle} 2100 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 -420 0 0 {name=R252 w=0.5e-6 l=6.52e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 2100 -450 0 0 {name=l341 lab=vdd}
C {devices/lab_pin.sym} 2100 -390 0 0 {name=l342 lab=ls_p}
C {sg13g2_pr/rppd.sym} 2200 -420 0 0 {name=R253 w=0.5e-6 l=6.52e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 2200 -450 0 0 {name=l343 lab=vdd}
C {devices/lab_pin.sym} 2200 -390 0 0 {name=l344 lab=ls_n}
C {sg13g2_pr/npn13G2.sym} 2100 -320 0 0 {name=Q254 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2120 -350 0 0 {name=l345 lab=ls_n}
C {devices/lab_pin.sym} 2080 -320 0 0 {name=l346 lab=ls_mp}
C {devices/lab_pin.sym} 2120 -290 0 0 {name=l347 lab=ls_esd}
C {devices/lab_pin.sym} 2120 -320 0 0 {name=l348 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2200 -320 0 0 {name=Q255 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2220 -350 0 0 {name=l349 lab=ls_p}
C {devices/lab_pin.sym} 2180 -320 0 0 {name=l350 lab=ls_mn}
C {devices/lab_pin.sym} 2220 -290 0 0 {name=l351 lab=ls_esd}
C {devices/lab_pin.sym} 2220 -320 0 0 {name=l352 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2300 -320 0 0 {name=Q256 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2320 -350 0 0 {name=l353 lab=ls_n}
C {devices/lab_pin.sym} 2280 -320 0 0 {name=l354 lab=ls_p}
C {devices/lab_pin.sym} 2320 -290 0 0 {name=l355 lab=ls_esh}
C {devices/lab_pin.sym} 2320 -320 0 0 {name=l356 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 -320 0 0 {name=Q257 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2420 -350 0 0 {name=l357 lab=ls_p}
C {devices/lab_pin.sym} 2380 -320 0 0 {name=l358 lab=ls_n}
C {devices/lab_pin.sym} 2420 -290 0 0 {name=l359 lab=ls_esh}
C {devices/lab_pin.sym} 2420 -320 0 0 {name=l360 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -200 0 0 {name=M253 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -230 0 0 {name=l361 lab=ls_esd}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l362 lab=l_gp}
C {devices/lab_pin.sym} 2120 -170 0 0 {name=l363 lab=ls_ts}
C {devices/lab_pin.sym} 2120 -200 0 0 {name=l364 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -200 0 0 {name=M254 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -230 0 0 {name=l365 lab=ls_esh}
C {devices/lab_pin.sym} 2280 -200 0 0 {name=l366 lab=l_gn}
C {devices/lab_pin.sym} 2320 -170 0 0 {name=l367 lab=ls_ts}
C {devices/lab_pin.sym} 2320 -200 0 0 {name=l368 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -120 0 0 {name=M255 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -150 0 0 {name=l369 lab=ls_ts}
C {devices/lab_pin.sym} 2180 -120 0 0 {name=l370 lab=nbias}
C {devices/lab_pin.sym} 2220 -90 0 0 {name=l371 lab=vss}
C {devices/lab_pin.sym} 2220 -120 0 0 {name=l372 lab=vss}
T {state level shift: 6.1 kohm at 82 uA (1 um sink), 0.5 V down: the XNOR's} 2600 -960 0 0 0.2 0.2 {}
T {nmos pair gates near 1.0 V, its tail 0.35 V above vss; static, no bypass} 2600 -940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 -880 0 0 {name=R290 w=0.5e-6 l=11.55e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 2600 -910 0 0 {name=l373 lab=ls_p}
C {devices/lab_pin.sym} 2600 -850 0 0 {name=l374 lab=lx_gp}
C {sg13g2_pr/rppd.sym} 2700 -880 0 0 {name=R291 w=0.5e-6 l=11.55e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 2700 -910 0 0 {name=l375 lab=ls_n}
C {devices/lab_pin.sym} 2700 -850 0 0 {name=l376 lab=lx_gn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -780 0 0 {name=M290 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -810 0 0 {name=l377 lab=lx_gp}
C {devices/lab_pin.sym} 2580 -780 0 0 {name=l378 lab=nbias}
C {devices/lab_pin.sym} 2620 -750 0 0 {name=l379 lab=vss}
C {devices/lab_pin.sym} 2620 -780 0 0 {name=l380 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -780 0 0 {name=M291 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 -810 0 0 {name=l381 lab=lx_gn}
C {devices/lab_pin.sym} 2680 -780 0 0 {name=l382 lab=nbias}
C {devices/lab_pin.sym} 2720 -750 0 0 {name=l383 lab=vss}
C {devices/lab_pin.sym} 2720 -780 0 0 {name=l384 lab=vss}
T {XNOR of decision and state: one unit, 3.5 kohm for 0.35 V into cml2cmos;} 2600 -720 0 0 0.2 0.2 {}
T {state high passes the decision, state low inverts it} 2600 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 -640 0 0 {name=R292 w=0.5e-6 l=6.52e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 2600 -670 0 0 {name=l385 lab=vdd}
C {devices/lab_pin.sym} 2600 -610 0 0 {name=l386 lab=late_p}
C {sg13g2_pr/rppd.sym} 2700 -640 0 0 {name=R293 w=0.5e-6 l=6.52e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 2700 -670 0 0 {name=l387 lab=vdd}
C {devices/lab_pin.sym} 2700 -610 0 0 {name=l388 lab=late_n}
C {sg13g2_pr/npn13G2.sym} 2600 -540 0 0 {name=Q290 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2620 -570 0 0 {name=l389 lab=late_n}
C {devices/lab_pin.sym} 2580 -540 0 0 {name=l390 lab=ld_p}
C {devices/lab_pin.sym} 2620 -510 0 0 {name=l391 lab=lx_a}
C {devices/lab_pin.sym} 2620 -540 0 0 {name=l392 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2700 -540 0 0 {name=Q291 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2720 -570 0 0 {name=l393 lab=late_p}
C {devices/lab_pin.sym} 2680 -540 0 0 {name=l394 lab=ld_n}
C {devices/lab_pin.sym} 2720 -510 0 0 {name=l395 lab=lx_a}
C {devices/lab_pin.sym} 2720 -540 0 0 {name=l396 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2800 -540 0 0 {name=Q292 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2820 -570 0 0 {name=l397 lab=late_n}
C {devices/lab_pin.sym} 2780 -540 0 0 {name=l398 lab=ld_n}
C {devices/lab_pin.sym} 2820 -510 0 0 {name=l399 lab=lx_b}
C {devices/lab_pin.sym} 2820 -540 0 0 {name=l400 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2900 -540 0 0 {name=Q293 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2920 -570 0 0 {name=l401 lab=late_p}
C {devices/lab_pin.sym} 2880 -540 0 0 {name=l402 lab=ld_p}
C {devices/lab_pin.sym} 2920 -510 0 0 {name=l403 lab=lx_b}
C {devices/lab_pin.sym} 2920 -540 0 0 {name=l404 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -420 0 0 {name=M292 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -450 0 0 {name=l405 lab=lx_a}
C {devices/lab_pin.sym} 2580 -420 0 0 {name=l406 lab=lx_gp}
C {devices/lab_pin.sym} 2620 -390 0 0 {name=l407 lab=lx_t}
C {devices/lab_pin.sym} 2620 -420 0 0 {name=l408 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -420 0 0 {name=M293 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -450 0 0 {name=l409 lab=lx_b}
C {devices/lab_pin.sym} 2780 -420 0 0 {name=l410 lab=lx_gn}
C {devices/lab_pin.sym} 2820 -390 0 0 {name=l411 lab=lx_t}
C {devices/lab_pin.sym} 2820 -420 0 0 {name=l412 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -340 0 0 {name=M294 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 -370 0 0 {name=l413 lab=lx_t}
C {devices/lab_pin.sym} 2680 -340 0 0 {name=l414 lab=nbias}
C {devices/lab_pin.sym} 2720 -310 0 0 {name=l415 lab=vss}
C {devices/lab_pin.sym} 2720 -340 0 0 {name=l416 lab=vss}
T {estimated wire: 10 fF on each output, 3 fF on the replica outputs} 2600 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 -200 0 0 {name=Cw21 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2600 -230 0 0 {name=l417 lab=late_p}
C {devices/lab_pin.sym} 2600 -170 0 0 {name=l418 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 -200 0 0 {name=Cw22 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2700 -230 0 0 {name=l419 lab=late_n}
C {devices/lab_pin.sym} 2700 -170 0 0 {name=l420 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2800 -200 0 0 {name=Cw23 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2800 -230 0 0 {name=l421 lab=l_r1p}
C {devices/lab_pin.sym} 2800 -170 0 0 {name=l422 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2900 -200 0 0 {name=Cw24 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2900 -230 0 0 {name=l423 lab=l_r1n}
C {devices/lab_pin.sym} 2900 -170 0 0 {name=l424 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3000 -200 0 0 {name=C25 model=cap_cmim w=3.2u l=3.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -230 0 0 {name=l425 lab=l_r1p}
C {devices/lab_pin.sym} 3000 -170 0 0 {name=l426 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3100 -200 0 0 {name=C26 model=cap_cmim w=3.2u l=3.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3100 -230 0 0 {name=l427 lab=l_r1n}
C {devices/lab_pin.sym} 3100 -170 0 0 {name=l428 lab=vss}
T {trailing replica load: 15 fF MIM a side, about 7 ps at tt; sets the late turn on the strong null} 3000 -280 0 0 0.2 0.2 {}
