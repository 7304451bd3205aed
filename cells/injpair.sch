v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {injpair.sch  npn13G2 injection pair, strong and weak tail} 0 -520 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -460 0 0 {name=p1 lab=tp}
C {devices/iopin.sym} -400 -430 0 0 {name=p2 lab=tn}
C {devices/ipin.sym} -400 -400 0 0 {name=p3 lab=pulse_p}
C {devices/ipin.sym} -400 -370 0 0 {name=p4 lab=pulse_n}
C {devices/ipin.sym} -400 -340 0 0 {name=p5 lab=en}
C {devices/ipin.sym} -400 -310 0 0 {name=p6 lab=weak}
C {devices/ipin.sym} -400 -280 0 0 {name=p7 lab=wsel0}
C {devices/ipin.sym} -400 -250 0 0 {name=p8 lab=wsel1}
C {devices/ipin.sym} -400 -220 0 0 {name=p9 lab=amp0}
C {devices/ipin.sym} -400 -190 0 0 {name=p10 lab=amp1}
C {devices/ipin.sym} -400 -160 0 0 {name=p11 lab=amp2}
C {devices/ipin.sym} -400 -130 0 0 {name=p12 lab=nbias}
C {devices/iopin.sym} -400 -100 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -400 -70 0 0 {name=p14 lab=vdig}
C {devices/iopin.sym} -400 -40 0 0 {name=p15 lab=vss}

T {injection pair} 0 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 -150 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l1 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l2 sig_type=std_logic lab=pulse_p}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l3 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l4 sig_type=std_logic lab=vss}
T {Nx=2: 1 mA a device strong; collector load independent of the tail current} 40 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -150 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 220 -180 0 0 {name=l5 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l6 sig_type=std_logic lab=pulse_n}
C {devices/lab_pin.sym} 220 -120 0 0 {name=l7 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l8 sig_type=std_logic lab=vss}
T {matched to Q1} 240 -200 0 0 0.2 0.2 {}

T {power-down switch} 0 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M2 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l11 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} -20 150 0 0 {name=l12 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 180 0 0 {name=l13 sig_type=std_logic lab=tail_drain}
C {devices/lab_pin.sym} 20 150 0 0 {name=l14 sig_type=std_logic lab=vss}
T {series with the tail: 50 mV at 2 mA, full logic drive} 40 100 0 0 0.2 0.2 {}

T {tail DAC: groups as osc_core's, 58 + 5 amp0 + 10 amp1 + 20 amp2 units} 0 250 0 0 0.3 0.3 {}
T {unit w=2u l=0.5u on vtail, 0.425 of an osc unit's current: I_inj/I_osc = 0.425 at every code} 0 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MG0 l=0.13u w=14.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l15 sig_type=std_logic lab=tail_drain}
C {devices/lab_pin.sym} -20 400 0 0 {name=l16 sig_type=std_logic lab=vdig}
C {devices/lab_pin.sym} 20 430 0 0 {name=l17 sig_type=std_logic lab=group0}
C {devices/lab_pin.sym} 20 400 0 0 {name=l18 sig_type=std_logic lab=vss}
T {base switch, always on: same drop as the amp groups} 40 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=MT0 l=0.5u w=2u ng=1 m=58 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 520 0 0 {name=l19 sig_type=std_logic lab=group0}
C {devices/lab_pin.sym} -20 550 0 0 {name=l20 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 20 580 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 550 0 0 {name=l22 sig_type=std_logic lab=vss}
T {base: 58 units} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MG1 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l23 sig_type=std_logic lab=tail_drain}
C {devices/lab_pin.sym} 180 400 0 0 {name=l24 sig_type=std_logic lab=amp0}
C {devices/lab_pin.sym} 220 430 0 0 {name=l25 sig_type=std_logic lab=group1}
C {devices/lab_pin.sym} 220 400 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 550 0 0 {name=MT1 l=0.5u w=2u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 520 0 0 {name=l27 sig_type=std_logic lab=group1}
C {devices/lab_pin.sym} 180 550 0 0 {name=l28 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 220 580 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 550 0 0 {name=l30 sig_type=std_logic lab=vss}
T {amp0: 5 units} 240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MG2 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l31 sig_type=std_logic lab=tail_drain}
C {devices/lab_pin.sym} 380 400 0 0 {name=l32 sig_type=std_logic lab=amp1}
C {devices/lab_pin.sym} 420 430 0 0 {name=l33 sig_type=std_logic lab=group2}
C {devices/lab_pin.sym} 420 400 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 550 0 0 {name=MT2 l=0.5u w=2u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 520 0 0 {name=l35 sig_type=std_logic lab=group2}
C {devices/lab_pin.sym} 380 550 0 0 {name=l36 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 420 580 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 550 0 0 {name=l38 sig_type=std_logic lab=vss}
T {amp1: 10 units} 440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MG3 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l39 sig_type=std_logic lab=tail_drain}
C {devices/lab_pin.sym} 580 400 0 0 {name=l40 sig_type=std_logic lab=amp2}
C {devices/lab_pin.sym} 620 430 0 0 {name=l41 sig_type=std_logic lab=group3}
C {devices/lab_pin.sym} 620 400 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 550 0 0 {name=MT3 l=0.5u w=2u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 520 0 0 {name=l43 sig_type=std_logic lab=group3}
C {devices/lab_pin.sym} 580 550 0 0 {name=l44 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 620 580 0 0 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 550 0 0 {name=l46 sig_type=std_logic lab=vss}
T {amp2: 20 units} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 550 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 520 0 0 {name=l47 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 800 580 0 0 {name=l48 sig_type=std_logic lab=vss}
T {600 fF: holds vtail against tail kicks} 820 540 0 0 0.2 0.2 {}

T {reference: one osc_core half unit on nbias, mirrored 0.85:1} 1000 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -150 0 0 {name=MR l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -180 0 0 {name=l49 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l50 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1020 -120 0 0 {name=l51 sig_type=std_logic lab=ref_source}
C {devices/lab_pin.sym} 1020 -150 0 0 {name=l52 sig_type=std_logic lab=vss}
T {as osc_core's unit: tracks its current over corners} 1040 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MRS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l53 sig_type=std_logic lab=ref_source}
C {devices/lab_pin.sym} 980 0 0 0 {name=l54 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l56 sig_type=std_logic lab=vss}
T {off with en} 1040 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -150 0 0 {name=MP1 l=0.5u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -180 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l58 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 1220 -120 0 0 {name=l59 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 1220 -150 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {diode: Vsd about 0.8 V} 1240 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -150 0 0 {name=MP2 l=0.5u w=1.7u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -180 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l62 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 1420 -120 0 0 {name=l63 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1420 -150 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {0.85:1 into the tail diode: strong tail 1.8 mA at code 1 (budget 2.0)} 1440 -160 0 0 0.2 0.2 {}

T {tail diode: 2 units strong; 2 + 8 + 2 wsel0 + 4 wsel1 weak} 1000 150 0 0 0.3 0.3 {}
T {weak tail = 2/D of strong: wsel 0 to 3 gives 1/5, 1/6, 1/7, 1/8} 1000 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MN0 l=0.5u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l65 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 980 300 0 0 {name=l66 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l67 sig_type=std_logic lab=diode0}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l68 sig_type=std_logic lab=vss}
T {always in} 1040 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 450 0 0 {name=MW0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 420 0 0 {name=l69 sig_type=std_logic lab=diode0}
C {devices/lab_pin.sym} 980 450 0 0 {name=l70 sig_type=std_logic lab=vdig}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 450 0 0 {name=l72 sig_type=std_logic lab=vss}
T {as the group switches' drop} 1040 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MN1 l=0.5u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l73 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l74 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l75 sig_type=std_logic lab=diode1}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l76 sig_type=std_logic lab=vss}
T {weak: 8 units} 1240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 450 0 0 {name=MW1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 420 0 0 {name=l77 sig_type=std_logic lab=diode1}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l78 sig_type=std_logic lab=weak}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MN2 l=0.5u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l81 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l82 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l83 sig_type=std_logic lab=diode2}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l84 sig_type=std_logic lab=vss}
T {weak and wsel0: 2 units} 1440 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 450 0 0 {name=MW2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 420 0 0 {name=l85 sig_type=std_logic lab=diode2}
C {devices/lab_pin.sym} 1380 450 0 0 {name=l86 sig_type=std_logic lab=weak}
C {devices/lab_pin.sym} 1420 480 0 0 {name=l87 sig_type=std_logic lab=diode2s}
C {devices/lab_pin.sym} 1420 450 0 0 {name=l88 sig_type=std_logic lab=vss}
T {series pair: an AND} 1440 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MW3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l89 sig_type=std_logic lab=diode2s}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l90 sig_type=std_logic lab=wsel0}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MN3 l=0.5u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l93 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l94 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l95 sig_type=std_logic lab=diode3}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l96 sig_type=std_logic lab=vss}
T {weak and wsel1: 4 units} 1640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 450 0 0 {name=MW4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 420 0 0 {name=l97 sig_type=std_logic lab=diode3}
C {devices/lab_pin.sym} 1580 450 0 0 {name=l98 sig_type=std_logic lab=weak}
C {devices/lab_pin.sym} 1620 480 0 0 {name=l99 sig_type=std_logic lab=diode3s}
C {devices/lab_pin.sym} 1620 450 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MW5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l101 sig_type=std_logic lab=diode3s}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l102 sig_type=std_logic lab=wsel1}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l104 sig_type=std_logic lab=vss}
