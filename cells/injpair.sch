v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {injpair.sch  npn13G2 injection slices, strong and weak, dummy pair and neutralisers} 0 -620 0 0 0.4 0.4 {}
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
T {between pulses pulse_n is high: each slice's current sits in its device on tn} -400 0 0 0 0.2 0.2 {}
T {that device's collector charge grows with its current (concave: 1/8 of the} -400 20 0 0 0.2 0.2 {}
T {current keeps 70 % of it, tt); so the tank sees the same devices at the same} -400 40 0 0 0.2 0.2 {}
T {currents on tn in both strengths, and weak mode only moves where slice B's} -400 60 0 0 0.2 0.2 {}
T {current goes during the pulse: to tp (strong, injecting) or to tn (weak, dummy)} -400 80 0 0 0.2 0.2 {}
T {slice A: injects in both strengths, tail 2/D of the total (D by wsel)} 0 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 -320 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -350 0 0 {name=l1 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l2 sig_type=std_logic lab=pulse_p}
C {devices/lab_pin.sym} 20 -290 0 0 {name=l3 sig_type=std_logic lab=emitter_a}
C {devices/lab_pin.sym} 20 -320 0 0 {name=l4 sig_type=std_logic lab=vss}
T {Nx=1: 0.2 to 0.7 mA} 40 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -320 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 -350 0 0 {name=l5 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 180 -320 0 0 {name=l6 sig_type=std_logic lab=pulse_n}
C {devices/lab_pin.sym} 220 -290 0 0 {name=l7 sig_type=std_logic lab=emitter_a}
C {devices/lab_pin.sym} 220 -320 0 0 {name=l8 sig_type=std_logic lab=vss}
T {matched to QA1} 240 -370 0 0 0.2 0.2 {}
T {slice B: the rest of the tail; injects strong} 400 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 400 -320 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 -350 0 0 {name=l9 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 380 -320 0 0 {name=l10 sig_type=std_logic lab=pulse_p}
C {devices/lab_pin.sym} 420 -290 0 0 {name=l11 sig_type=std_logic lab=emitter_b}
C {devices/lab_pin.sym} 420 -320 0 0 {name=l12 sig_type=std_logic lab=vss}
T {Nx=1 as QA: the same density in strong and weak} 440 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 -320 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 -350 0 0 {name=l13 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 580 -320 0 0 {name=l14 sig_type=std_logic lab=pulse_n}
C {devices/lab_pin.sym} 620 -290 0 0 {name=l15 sig_type=std_logic lab=emitter_b}
C {devices/lab_pin.sym} 620 -320 0 0 {name=l16 sig_type=std_logic lab=vss}
T {matched to QB1} 640 -370 0 0 0.2 0.2 {}
T {dummy pair of slice B: weak; both collectors on tn} 800 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 800 -320 0 0 {name=DB1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 -350 0 0 {name=l17 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 780 -320 0 0 {name=l18 sig_type=std_logic lab=pulse_p}
C {devices/lab_pin.sym} 820 -290 0 0 {name=l19 sig_type=std_logic lab=emitter_d}
C {devices/lab_pin.sym} 820 -320 0 0 {name=l20 sig_type=std_logic lab=vss}
T {identical to QB1: same pulse load} 840 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 -320 0 0 {name=DB2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 -350 0 0 {name=l21 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 980 -320 0 0 {name=l22 sig_type=std_logic lab=pulse_n}
C {devices/lab_pin.sym} 1020 -290 0 0 {name=l23 sig_type=std_logic lab=emitter_d}
C {devices/lab_pin.sym} 1020 -320 0 0 {name=l24 sig_type=std_logic lab=vss}
T {identical to QB2: same idle charge on tn} 1040 -370 0 0 0.2 0.2 {}
T {neutralisers: C_bc replicas, emitter on base} 1200 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 1200 -320 0 0 {name=QN1 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1220 -350 0 0 {name=l25 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 1180 -320 0 0 {name=l26 sig_type=std_logic lab=pulse_n}
C {devices/lab_pin.sym} 1220 -290 0 0 {name=l27 sig_type=std_logic lab=pulse_n}
C {devices/lab_pin.sym} 1220 -320 0 0 {name=l28 sig_type=std_logic lab=vss}
T {Nx=2: C_bc of QA1 and QB1, pulse_n into tp} 1240 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 -320 0 0 {name=QN2 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1420 -350 0 0 {name=l29 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1380 -320 0 0 {name=l30 sig_type=std_logic lab=pulse_p}
C {devices/lab_pin.sym} 1420 -290 0 0 {name=l31 sig_type=std_logic lab=pulse_p}
C {devices/lab_pin.sym} 1420 -320 0 0 {name=l32 sig_type=std_logic lab=vss}
T {Nx=2: cancels QA2 and QB2 (DB1 and DB2 cancel each other)} 1440 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 -320 0 0 {name=Cw1 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1600 -350 0 0 {name=l33 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 1600 -290 0 0 {name=l34 sig_type=std_logic lab=vss}
T {wire: two collectors and QN1} 1620 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1750 -320 0 0 {name=Cw2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1750 -350 0 0 {name=l35 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1750 -290 0 0 {name=l36 sig_type=std_logic lab=vss}
T {wire: four collectors and QN2} 1770 -330 0 0 0.2 0.2 {}
T {slice A tail switch and B's steering} 0 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l37 sig_type=std_logic lab=emitter_a}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l38 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l39 sig_type=std_logic lab=tail_drain}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l40 sig_type=std_logic lab=vss}
T {slice A off with en: 25 mV at 0.5 mA} 40 -110 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 -100 0 0 {name=x1 VDD=vdig VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 360 -100 0 0 {name=l41 sig_type=std_logic lab=weak}
C {devices/lab_pin.sym} 440 -100 0 0 {name=l42 sig_type=std_logic lab=weak_bar}
T {steering select} 360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MBS l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l43 sig_type=std_logic lab=emitter_b}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l44 sig_type=std_logic lab=weak_bar}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l45 sig_type=std_logic lab=steer}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l46 sig_type=std_logic lab=vss}
T {strong: slice B's tail to QB, 50 mV at 2 mA} 640 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=MBW l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l47 sig_type=std_logic lab=emitter_d}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l48 sig_type=std_logic lab=weak}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l49 sig_type=std_logic lab=steer}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l50 sig_type=std_logic lab=vss}
T {weak: to the dummy pair; as MBS} 940 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -100 0 0 {name=MKB l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -130 0 0 {name=l51 sig_type=std_logic lab=emitter_b}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l52 sig_type=std_logic lab=vdig}
C {devices/lab_pin.sym} 1520 -70 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 -100 0 0 {name=l54 sig_type=std_logic lab=vss}
T {keeper, about 1 uA: the idle pair's emitter has a DC path (operating point)} 1540 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -100 0 0 {name=MKD l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -130 0 0 {name=l55 sig_type=std_logic lab=emitter_d}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l56 sig_type=std_logic lab=vdig}
C {devices/lab_pin.sym} 1820 -70 0 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 -100 0 0 {name=l58 sig_type=std_logic lab=vss}
T {as MKB: the same on both, so the strengths see the same currents} 1840 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=M2B l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l59 sig_type=std_logic lab=steer}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l60 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l61 sig_type=std_logic lab=tail_drain_b}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l62 sig_type=std_logic lab=vss}
T {slice B off with en; as the old tail switch} 1240 -110 0 0 0.2 0.2 {}
T {tail DAC of slice A on vtail: groups as osc_core's, 58 + 5 amp0 + 10 amp1 + 20 amp2 units} 0 50 0 0 0.3 0.3 {}
T {unit w=2u l=0.5u; slice A and slice B together 0.425 of osc_core's current at every code} 0 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MG0 l=0.13u w=14.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l63 sig_type=std_logic lab=tail_drain}
C {devices/lab_pin.sym} -20 200 0 0 {name=l64 sig_type=std_logic lab=vdig}
C {devices/lab_pin.sym} 20 230 0 0 {name=l65 sig_type=std_logic lab=group0}
C {devices/lab_pin.sym} 20 200 0 0 {name=l66 sig_type=std_logic lab=vss}
T {base switch, always on: same drop as the amp groups} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=MT0 l=0.5u w=2u ng=1 m=58 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 320 0 0 {name=l67 sig_type=std_logic lab=group0}
C {devices/lab_pin.sym} -20 350 0 0 {name=l68 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 20 380 0 0 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 350 0 0 {name=l70 sig_type=std_logic lab=vss}
T {base: 58 units} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MG1 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l71 sig_type=std_logic lab=tail_drain}
C {devices/lab_pin.sym} 180 200 0 0 {name=l72 sig_type=std_logic lab=amp0}
C {devices/lab_pin.sym} 220 230 0 0 {name=l73 sig_type=std_logic lab=group1}
C {devices/lab_pin.sym} 220 200 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 350 0 0 {name=MT1 l=0.5u w=2u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 320 0 0 {name=l75 sig_type=std_logic lab=group1}
C {devices/lab_pin.sym} 180 350 0 0 {name=l76 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 220 380 0 0 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 350 0 0 {name=l78 sig_type=std_logic lab=vss}
T {amp0: 5 units} 240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MG2 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l79 sig_type=std_logic lab=tail_drain}
C {devices/lab_pin.sym} 380 200 0 0 {name=l80 sig_type=std_logic lab=amp1}
C {devices/lab_pin.sym} 420 230 0 0 {name=l81 sig_type=std_logic lab=group2}
C {devices/lab_pin.sym} 420 200 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 350 0 0 {name=MT2 l=0.5u w=2u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 320 0 0 {name=l83 sig_type=std_logic lab=group2}
C {devices/lab_pin.sym} 380 350 0 0 {name=l84 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 420 380 0 0 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 350 0 0 {name=l86 sig_type=std_logic lab=vss}
T {amp1: 10 units} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MG3 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l87 sig_type=std_logic lab=tail_drain}
C {devices/lab_pin.sym} 580 200 0 0 {name=l88 sig_type=std_logic lab=amp2}
C {devices/lab_pin.sym} 620 230 0 0 {name=l89 sig_type=std_logic lab=group3}
C {devices/lab_pin.sym} 620 200 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 350 0 0 {name=MT3 l=0.5u w=2u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 320 0 0 {name=l91 sig_type=std_logic lab=group3}
C {devices/lab_pin.sym} 580 350 0 0 {name=l92 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 620 380 0 0 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 350 0 0 {name=l94 sig_type=std_logic lab=vss}
T {amp2: 20 units} 640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 350 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 320 0 0 {name=l95 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 800 380 0 0 {name=l96 sig_type=std_logic lab=vss}
T {600 fF: holds vtail against tail kicks} 820 340 0 0 0.2 0.2 {}
T {tail DAC of slice B on vtb: the same groups, the same switches} 0 500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 650 0 0 {name=MG0B l=0.13u w=14.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 620 0 0 {name=l97 sig_type=std_logic lab=tail_drain_b}
C {devices/lab_pin.sym} -20 650 0 0 {name=l98 sig_type=std_logic lab=vdig}
C {devices/lab_pin.sym} 20 680 0 0 {name=l99 sig_type=std_logic lab=group0b}
C {devices/lab_pin.sym} 20 650 0 0 {name=l100 sig_type=std_logic lab=vss}
T {as MG0} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MT0B l=0.5u w=2u ng=1 m=58 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l101 sig_type=std_logic lab=group0b}
C {devices/lab_pin.sym} -20 800 0 0 {name=l102 sig_type=std_logic lab=vtb}
C {devices/lab_pin.sym} 20 830 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 800 0 0 {name=l104 sig_type=std_logic lab=vss}
T {as MT0} 40 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 650 0 0 {name=MG1B l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 620 0 0 {name=l105 sig_type=std_logic lab=tail_drain_b}
C {devices/lab_pin.sym} 180 650 0 0 {name=l106 sig_type=std_logic lab=amp0}
C {devices/lab_pin.sym} 220 680 0 0 {name=l107 sig_type=std_logic lab=group1b}
C {devices/lab_pin.sym} 220 650 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MT1B l=0.5u w=2u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 0 {name=l109 sig_type=std_logic lab=group1b}
C {devices/lab_pin.sym} 180 800 0 0 {name=l110 sig_type=std_logic lab=vtb}
C {devices/lab_pin.sym} 220 830 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 800 0 0 {name=l112 sig_type=std_logic lab=vss}
T {as MT1} 240 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 650 0 0 {name=MG2B l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 620 0 0 {name=l113 sig_type=std_logic lab=tail_drain_b}
C {devices/lab_pin.sym} 380 650 0 0 {name=l114 sig_type=std_logic lab=amp1}
C {devices/lab_pin.sym} 420 680 0 0 {name=l115 sig_type=std_logic lab=group2b}
C {devices/lab_pin.sym} 420 650 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MT2B l=0.5u w=2u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l117 sig_type=std_logic lab=group2b}
C {devices/lab_pin.sym} 380 800 0 0 {name=l118 sig_type=std_logic lab=vtb}
C {devices/lab_pin.sym} 420 830 0 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 800 0 0 {name=l120 sig_type=std_logic lab=vss}
T {as MT2} 440 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 650 0 0 {name=MG3B l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 620 0 0 {name=l121 sig_type=std_logic lab=tail_drain_b}
C {devices/lab_pin.sym} 580 650 0 0 {name=l122 sig_type=std_logic lab=amp2}
C {devices/lab_pin.sym} 620 680 0 0 {name=l123 sig_type=std_logic lab=group3b}
C {devices/lab_pin.sym} 620 650 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MT3B l=0.5u w=2u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l125 sig_type=std_logic lab=group3b}
C {devices/lab_pin.sym} 580 800 0 0 {name=l126 sig_type=std_logic lab=vtb}
C {devices/lab_pin.sym} 620 830 0 0 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 800 0 0 {name=l128 sig_type=std_logic lab=vss}
T {as MT3} 640 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 800 0 0 {name=C2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 770 0 0 {name=l129 sig_type=std_logic lab=vtb}
C {devices/lab_pin.sym} 800 830 0 0 {name=l130 sig_type=std_logic lab=vss}
T {600 fF: as C1} 820 790 0 0 0.2 0.2 {}
T {reference: one osc_core half unit on nbias, mirrored 0.85:1} 1000 50 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 150 0 0 {name=MR l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l131 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 980 150 0 0 {name=l132 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1020 180 0 0 {name=l133 sig_type=std_logic lab=ref_source}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l134 sig_type=std_logic lab=vss}
T {as osc_core's unit: tracks its current over corners} 1040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MRS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l135 sig_type=std_logic lab=ref_source}
C {devices/lab_pin.sym} 980 300 0 0 {name=l136 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l137 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l138 sig_type=std_logic lab=vss}
T {off with en} 1040 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 150 0 0 {name=MP1 l=0.5u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l140 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l141 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l142 sig_type=std_logic lab=vdd}
T {diode: Vsd about 0.8 V} 1240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 150 0 0 {name=MP2 l=0.5u w=1.7u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 120 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l144 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 1420 180 0 0 {name=l145 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1420 150 0 0 {name=l146 sig_type=std_logic lab=vdd}
T {0.85:1 into the tail diode: A + B 1.8 mA at code 1 (budget 2.0)} 1440 140 0 0 0.2 0.2 {}
T {vtail diode: 2 + 6 + 1 wsel0 + 3 wsel1 units = D (8 to 12)} 1000 420 0 0 0.3 0.3 {}
T {slice A = 2/D of the total: wsel 0 to 3 gives 2/8, 2/9, 2/11, 2/12 (set so that f_L,w lies in 2.7 to 3.3 MHz at the logic table's codes)} 1000 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 550 0 0 {name=MN0 l=0.5u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l147 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 980 550 0 0 {name=l148 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1020 580 0 0 {name=l149 sig_type=std_logic lab=diode0}
C {devices/lab_pin.sym} 1020 550 0 0 {name=l150 sig_type=std_logic lab=vss}
T {2 units} 1040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 700 0 0 {name=MW0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 670 0 0 {name=l151 sig_type=std_logic lab=diode0}
C {devices/lab_pin.sym} 980 700 0 0 {name=l152 sig_type=std_logic lab=vdig}
C {devices/lab_pin.sym} 1020 730 0 0 {name=l153 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 700 0 0 {name=l154 sig_type=std_logic lab=vss}
T {as the group switches' drop} 1040 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 550 0 0 {name=MN1 l=0.5u w=2u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l155 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1180 550 0 0 {name=l156 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1220 580 0 0 {name=l157 sig_type=std_logic lab=diode1}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l158 sig_type=std_logic lab=vss}
T {6 units} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MW1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l159 sig_type=std_logic lab=diode1}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l160 sig_type=std_logic lab=vdig}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l161 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l162 sig_type=std_logic lab=vss}
T {always on: matches MX1's switch} 1240 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 550 0 0 {name=MN2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 520 0 0 {name=l163 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1380 550 0 0 {name=l164 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1420 580 0 0 {name=l165 sig_type=std_logic lab=diode2}
C {devices/lab_pin.sym} 1420 550 0 0 {name=l166 sig_type=std_logic lab=vss}
T {wsel0: 1 unit} 1440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 700 0 0 {name=MW2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 670 0 0 {name=l167 sig_type=std_logic lab=diode2}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l168 sig_type=std_logic lab=vdig}
C {devices/lab_pin.sym} 1420 730 0 0 {name=l169 sig_type=std_logic lab=diode2s}
C {devices/lab_pin.sym} 1420 700 0 0 {name=l170 sig_type=std_logic lab=vss}
T {series pair as MY2 and MY3} 1440 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 850 0 0 {name=MW3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 820 0 0 {name=l171 sig_type=std_logic lab=diode2s}
C {devices/lab_pin.sym} 1380 850 0 0 {name=l172 sig_type=std_logic lab=wsel0}
C {devices/lab_pin.sym} 1420 880 0 0 {name=l173 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 850 0 0 {name=l174 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 550 0 0 {name=MN3 l=0.5u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 520 0 0 {name=l175 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1580 550 0 0 {name=l176 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1620 580 0 0 {name=l177 sig_type=std_logic lab=diode3}
C {devices/lab_pin.sym} 1620 550 0 0 {name=l178 sig_type=std_logic lab=vss}
T {wsel1: 3 units} 1640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 700 0 0 {name=MW4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 670 0 0 {name=l179 sig_type=std_logic lab=diode3}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l180 sig_type=std_logic lab=vdig}
C {devices/lab_pin.sym} 1620 730 0 0 {name=l181 sig_type=std_logic lab=diode3s}
C {devices/lab_pin.sym} 1620 700 0 0 {name=l182 sig_type=std_logic lab=vss}
T {series pair as MY4 and MY5} 1640 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 850 0 0 {name=MW5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 820 0 0 {name=l183 sig_type=std_logic lab=diode3s}
C {devices/lab_pin.sym} 1580 850 0 0 {name=l184 sig_type=std_logic lab=wsel1}
C {devices/lab_pin.sym} 1620 880 0 0 {name=l185 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 850 0 0 {name=l186 sig_type=std_logic lab=vss}
T {slice B's reference: replicas of the D - 2 diode units carry (D - 2)/D of the} 1000 1000 0 0 0.3 0.3 {}
T {reference; 1:1 into a 2-unit diode, so slice B = (D - 2)/D of the total and A + B = the total} 1000 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1150 0 0 {name=MX1 l=0.5u w=2u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1120 0 0 {name=l187 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 980 1150 0 0 {name=l188 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1020 1180 0 0 {name=l189 sig_type=std_logic lab=xdiode1}
C {devices/lab_pin.sym} 1020 1150 0 0 {name=l190 sig_type=std_logic lab=vss}
T {as MN1} 1040 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1300 0 0 {name=MY1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1270 0 0 {name=l191 sig_type=std_logic lab=xdiode1}
C {devices/lab_pin.sym} 980 1300 0 0 {name=l192 sig_type=std_logic lab=vdig}
C {devices/lab_pin.sym} 1020 1330 0 0 {name=l193 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l194 sig_type=std_logic lab=vss}
T {as MW1} 1040 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1150 0 0 {name=MX2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1120 0 0 {name=l195 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 1180 1150 0 0 {name=l196 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1220 1180 0 0 {name=l197 sig_type=std_logic lab=xdiode2}
C {devices/lab_pin.sym} 1220 1150 0 0 {name=l198 sig_type=std_logic lab=vss}
T {as MN2} 1240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=MY2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l199 sig_type=std_logic lab=xdiode2}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l200 sig_type=std_logic lab=vdig}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l201 sig_type=std_logic lab=xdiode2s}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l202 sig_type=std_logic lab=vss}
T {as MW2} 1240 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1450 0 0 {name=MY3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1420 0 0 {name=l203 sig_type=std_logic lab=xdiode2s}
C {devices/lab_pin.sym} 1180 1450 0 0 {name=l204 sig_type=std_logic lab=wsel0}
C {devices/lab_pin.sym} 1220 1480 0 0 {name=l205 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1450 0 0 {name=l206 sig_type=std_logic lab=vss}
T {as MW3} 1240 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1150 0 0 {name=MX3 l=0.5u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1120 0 0 {name=l207 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 1380 1150 0 0 {name=l208 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1420 1180 0 0 {name=l209 sig_type=std_logic lab=xdiode3}
C {devices/lab_pin.sym} 1420 1150 0 0 {name=l210 sig_type=std_logic lab=vss}
T {as MN3} 1440 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1300 0 0 {name=MY4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1270 0 0 {name=l211 sig_type=std_logic lab=xdiode3}
C {devices/lab_pin.sym} 1380 1300 0 0 {name=l212 sig_type=std_logic lab=vdig}
C {devices/lab_pin.sym} 1420 1330 0 0 {name=l213 sig_type=std_logic lab=xdiode3s}
C {devices/lab_pin.sym} 1420 1300 0 0 {name=l214 sig_type=std_logic lab=vss}
T {as MW4} 1440 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1450 0 0 {name=MY5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1420 0 0 {name=l215 sig_type=std_logic lab=xdiode3s}
C {devices/lab_pin.sym} 1380 1450 0 0 {name=l216 sig_type=std_logic lab=wsel1}
C {devices/lab_pin.sym} 1420 1480 0 0 {name=l217 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 1450 0 0 {name=l218 sig_type=std_logic lab=vss}
T {as MW5} 1440 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1150 0 0 {name=MP3 l=0.5u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1120 0 0 {name=l219 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 1150 0 0 {name=l220 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 1620 1180 0 0 {name=l221 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 1620 1150 0 0 {name=l222 sig_type=std_logic lab=vdd}
T {diode: (D - 2)/D of the 57 uA reference, 43 to 48 uA} 1640 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1150 0 0 {name=MP4 l=0.5u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1120 0 0 {name=l223 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 1150 0 0 {name=l224 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 1820 1180 0 0 {name=l225 sig_type=std_logic lab=vtb}
C {devices/lab_pin.sym} 1820 1150 0 0 {name=l226 sig_type=std_logic lab=vdd}
T {1:1} 1840 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1350 0 0 {name=MNB l=0.5u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1320 0 0 {name=l227 sig_type=std_logic lab=vtb}
C {devices/lab_pin.sym} 1580 1350 0 0 {name=l228 sig_type=std_logic lab=vtb}
C {devices/lab_pin.sym} 1620 1380 0 0 {name=l229 sig_type=std_logic lab=diodeb}
C {devices/lab_pin.sym} 1620 1350 0 0 {name=l230 sig_type=std_logic lab=vss}
T {2 units, as MN0} 1640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=MWB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l231 sig_type=std_logic lab=diodeb}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l232 sig_type=std_logic lab=vdig}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l233 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1500 0 0 {name=l234 sig_type=std_logic lab=vss}
T {as MW0} 1640 1490 0 0 0.2 0.2 {}
