v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pulsegen.sch  CML injection pulse generator with edge strobes} 0 -520 0 0 0.4 0.4 {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -600 -370 0 0 {name=p2 lab=inj_en}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=weak}
C {devices/opin.sym} -600 -310 0 0 {name=p4 lab=pulse_p}
C {devices/opin.sym} -600 -280 0 0 {name=p5 lab=pulse_n}
C {devices/opin.sym} -600 -250 0 0 {name=p6 lab=lead_p}
C {devices/opin.sym} -600 -220 0 0 {name=p7 lab=lead_n}
C {devices/opin.sym} -600 -190 0 0 {name=p8 lab=trail_p}
C {devices/opin.sym} -600 -160 0 0 {name=p9 lab=trail_n}
C {devices/opin.sym} -600 -130 0 0 {name=p10 lab=refout}
C {devices/ipin.sym} -600 -100 0 0 {name=p11 lab=nbias}
C {devices/iopin.sym} -600 -70 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -600 -40 0 0 {name=p13 lab=vdig}
C {devices/iopin.sym} -600 -10 0 0 {name=p14 lab=vss}

T {CMOS inputs} -600 50 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -500 150 0 0 {name=x1 VDD=vdig VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -540 150 0 0 {name=l85 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} -460 150 0 0 {name=l86 sig_type=std_logic lab=ref_bar}
T {complement for the converter} -540 110 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -500 300 0 0 {name=x2 VDD=vdig VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -540 300 0 0 {name=l87 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} -460 300 0 0 {name=l88 sig_type=std_logic lab=refout}
T {reference copy for refmon, never gated} -540 260 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -500 450 0 0 {name=x3 VDD=vdig VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -540 450 0 0 {name=l89 sig_type=std_logic lab=inj_en}
C {devices/lab_pin.sym} -460 450 0 0 {name=l90 sig_type=std_logic lab=enable}
T {enable from the logic} -540 410 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -500 600 0 0 {name=x4 VDD=vdig VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -540 600 0 0 {name=l91 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} -460 600 0 0 {name=l92 sig_type=std_logic lab=enable_bar}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -500 750 0 0 {name=x5 VDD=vdig VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -540 750 0 0 {name=l93 sig_type=std_logic lab=weak}
C {devices/lab_pin.sym} -460 750 0 0 {name=l94 sig_type=std_logic lab=weak_b}
T {weak from the logic} -540 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -350 300 0 0 {name=Cw1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} -350 270 0 0 {name=l97 sig_type=std_logic lab=refout}
C {devices/lab_pin.sym} -350 330 0 0 {name=l98 sig_type=std_logic lab=vss}
T {route to refmon} -330 290 0 0 0.2 0.2 {}

T {CMOS to CML converter} 0 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=3.58e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=a0_n}
T {1 kohm: 0.3 V at 0.3 mA} 20 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=R2 w=1e-6 l=3.58e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 30 0 0 {name=l4 sig_type=std_logic lab=a0_p}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=M1 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l5 sig_type=std_logic lab=a0_n}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 20 180 0 0 {name=l7 sig_type=std_logic lab=conv_source}
C {devices/lab_pin.sym} 20 150 0 0 {name=l8 sig_type=std_logic lab=vss}
T {HV: the off side's drain sits at vdd, gate at 0} 20 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 150 0 0 {name=M2 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 120 0 0 {name=l9 sig_type=std_logic lab=a0_p}
C {devices/lab_pin.sym} 130 150 0 0 {name=l10 sig_type=std_logic lab=ref_bar}
C {devices/lab_pin.sym} 170 180 0 0 {name=l11 sig_type=std_logic lab=conv_source}
C {devices/lab_pin.sym} 170 150 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 50 300 0 0 {name=M3 l=0.5u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 70 270 0 0 {name=l13 sig_type=std_logic lab=conv_source}
C {devices/lab_pin.sym} 30 300 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 70 330 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 70 300 0 0 {name=l16 sig_type=std_logic lab=vss}
T {0.3 mA tail} 90 290 0 0 0.2 0.2 {}

T {CML buffer a} 400 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R3 w=1e-6 l=2.62e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 30 0 0 {name=l18 sig_type=std_logic lab=a_n}
T {750 ohm: 0.3 V at 0.4 mA} 420 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=R4 w=1e-6 l=2.62e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 30 0 0 {name=l20 sig_type=std_logic lab=a_p}
C {sg13g2_pr/npn13G2.sym} 400 150 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 120 0 0 {name=l21 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 380 150 0 0 {name=l22 sig_type=std_logic lab=a0_p}
C {devices/lab_pin.sym} 420 180 0 0 {name=l23 sig_type=std_logic lab=a_emitter}
C {devices/lab_pin.sym} 420 150 0 0 {name=l24 sig_type=std_logic lab=vss}
T {sharpens the converter edge; drives two loads} 420 200 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 550 150 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 570 120 0 0 {name=l25 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 530 150 0 0 {name=l26 sig_type=std_logic lab=a0_n}
C {devices/lab_pin.sym} 570 180 0 0 {name=l27 sig_type=std_logic lab=a_emitter}
C {devices/lab_pin.sym} 570 150 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 300 0 0 {name=M4 l=0.5u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 270 0 0 {name=l29 sig_type=std_logic lab=a_emitter}
C {devices/lab_pin.sym} 430 300 0 0 {name=l30 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 470 330 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 300 0 0 {name=l32 sig_type=std_logic lab=vss}
T {0.4 mA tail} 490 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 650 0 0 0 {name=Cw2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 650 -30 0 0 {name=l33 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 650 30 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 0 0 0 {name=Cw3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l35 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 700 30 0 0 {name=l36 sig_type=std_logic lab=vss}
T {local wire to two loads} 660 -50 0 0 0.2 0.2 {}

T {delay cell 1} 800 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R5 w=1e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 30 0 0 {name=l38 sig_type=std_logic lab=d1_n}
T {1.5 kohm: 0.3 V at 0.2 mA; with MC1 sets the delay} 820 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R6 w=1e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 30 0 0 {name=l40 sig_type=std_logic lab=d1_p}
C {sg13g2_pr/npn13G2.sym} 800 150 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 120 0 0 {name=l41 sig_type=std_logic lab=d1_n}
C {devices/lab_pin.sym} 780 150 0 0 {name=l42 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 820 180 0 0 {name=l43 sig_type=std_logic lab=d1_emitter}
C {devices/lab_pin.sym} 820 150 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 950 150 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 970 120 0 0 {name=l45 sig_type=std_logic lab=d1_p}
C {devices/lab_pin.sym} 930 150 0 0 {name=l46 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 970 180 0 0 {name=l47 sig_type=std_logic lab=d1_emitter}
C {devices/lab_pin.sym} 970 150 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 300 0 0 {name=M5 l=0.5u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 870 270 0 0 {name=l49 sig_type=std_logic lab=d1_emitter}
C {devices/lab_pin.sym} 830 300 0 0 {name=l50 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 870 330 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 870 300 0 0 {name=l52 sig_type=std_logic lab=vss}
T {0.2 mA tail} 890 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 0 0 0 {name=MC1 l=0.45u w=7u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 -30 0 0 {name=l53 sig_type=std_logic lab=vx}
C {devices/lab_pin.sym} 1030 0 0 0 {name=l54 sig_type=std_logic lab=d1_n}
C {devices/lab_pin.sym} 1070 30 0 0 {name=l55 sig_type=std_logic lab=vx}
C {devices/lab_pin.sym} 1070 0 0 0 {name=l56 sig_type=std_logic lab=vss}
T {HV MOS gate capacitor, channel on vx near threshold: C falls at ss and cold, rises at ff, against rppd; 7 um sets tau; HV oxide takes vdd} 1000 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 0 0 0 {name=MC2 l=0.45u w=7u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l57 sig_type=std_logic lab=vx}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l58 sig_type=std_logic lab=d1_p}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l59 sig_type=std_logic lab=vx}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l60 sig_type=std_logic lab=vss}

T {delay cell 2} 1200 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R7 w=1e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l62 sig_type=std_logic lab=d_n}
T {equal to delay cell 1} 1220 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=R8 w=1e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l64 sig_type=std_logic lab=d_p}
C {sg13g2_pr/npn13G2.sym} 1200 150 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l65 sig_type=std_logic lab=d_n}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l66 sig_type=std_logic lab=d1_p}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l67 sig_type=std_logic lab=d_emitter}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1350 150 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1370 120 0 0 {name=l69 sig_type=std_logic lab=d_p}
C {devices/lab_pin.sym} 1330 150 0 0 {name=l70 sig_type=std_logic lab=d1_n}
C {devices/lab_pin.sym} 1370 180 0 0 {name=l71 sig_type=std_logic lab=d_emitter}
C {devices/lab_pin.sym} 1370 150 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 300 0 0 {name=M6 l=0.5u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 270 0 0 {name=l73 sig_type=std_logic lab=d_emitter}
C {devices/lab_pin.sym} 1230 300 0 0 {name=l74 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1270 330 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1270 300 0 0 {name=l76 sig_type=std_logic lab=vss}
T {0.2 mA tail} 1290 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1450 0 0 0 {name=MC3 l=0.45u w=7u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1470 -30 0 0 {name=l77 sig_type=std_logic lab=vx}
C {devices/lab_pin.sym} 1430 0 0 0 {name=l78 sig_type=std_logic lab=d_n}
C {devices/lab_pin.sym} 1470 30 0 0 {name=l79 sig_type=std_logic lab=vx}
C {devices/lab_pin.sym} 1470 0 0 0 {name=l80 sig_type=std_logic lab=vss}
T {as MC1} 1400 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MC4 l=0.45u w=7u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l81 sig_type=std_logic lab=vx}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l82 sig_type=std_logic lab=d_p}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l83 sig_type=std_logic lab=vx}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l84 sig_type=std_logic lab=vss}


T {lead and trail buffers: drive the NOR and the strobe gates} 0 1050 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1150 0 0 {name=R13 w=1e-6 l=2.62e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 0 1120 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 1180 0 0 {name=l100 sig_type=std_logic lab=ld_n}
T {750 ohm: 0.3 V at 0.4 mA} 20 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 1150 0 0 {name=R14 w=1e-6 l=2.62e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 100 1120 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 1180 0 0 {name=l102 sig_type=std_logic lab=ld_p}
C {sg13g2_pr/npn13G2.sym} 0 1300 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l103 sig_type=std_logic lab=ld_n}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l104 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l105 sig_type=std_logic lab=ld_emitter}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 150 1300 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 170 1270 0 0 {name=l107 sig_type=std_logic lab=ld_p}
C {devices/lab_pin.sym} 130 1300 0 0 {name=l108 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 170 1330 0 0 {name=l109 sig_type=std_logic lab=ld_emitter}
C {devices/lab_pin.sym} 170 1300 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 50 1450 0 0 {name=M12 l=0.5u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 70 1420 0 0 {name=l111 sig_type=std_logic lab=ld_emitter}
C {devices/lab_pin.sym} 30 1450 0 0 {name=l112 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 70 1480 0 0 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 70 1450 0 0 {name=l114 sig_type=std_logic lab=vss}
T {0.4 mA tail} 90 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 250 1150 0 0 {name=Cw6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 250 1120 0 0 {name=l115 sig_type=std_logic lab=ld_n}
C {devices/lab_pin.sym} 250 1180 0 0 {name=l116 sig_type=std_logic lab=vss}
T {local wire} 270 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1150 0 0 {name=R15 w=1e-6 l=2.62e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 400 1120 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 1180 0 0 {name=l118 sig_type=std_logic lab=tr_n}
T {as the leading buffer} 420 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 1150 0 0 {name=R16 w=1e-6 l=2.62e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 500 1120 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 1180 0 0 {name=l120 sig_type=std_logic lab=tr_p}
C {sg13g2_pr/npn13G2.sym} 400 1300 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 1270 0 0 {name=l121 sig_type=std_logic lab=tr_n}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l122 sig_type=std_logic lab=d_p}
C {devices/lab_pin.sym} 420 1330 0 0 {name=l123 sig_type=std_logic lab=tr_emitter}
C {devices/lab_pin.sym} 420 1300 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 550 1300 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 570 1270 0 0 {name=l125 sig_type=std_logic lab=tr_p}
C {devices/lab_pin.sym} 530 1300 0 0 {name=l126 sig_type=std_logic lab=d_n}
C {devices/lab_pin.sym} 570 1330 0 0 {name=l127 sig_type=std_logic lab=tr_emitter}
C {devices/lab_pin.sym} 570 1300 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1450 0 0 {name=M13 l=0.5u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 1420 0 0 {name=l129 sig_type=std_logic lab=tr_emitter}
C {devices/lab_pin.sym} 430 1450 0 0 {name=l130 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 470 1480 0 0 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 1450 0 0 {name=l132 sig_type=std_logic lab=vss}
T {0.4 mA tail} 490 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 650 1150 0 0 {name=Cw7 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 650 1120 0 0 {name=l133 sig_type=std_logic lab=tr_p}
C {devices/lab_pin.sym} 650 1180 0 0 {name=l134 sig_type=std_logic lab=vss}
T {local wire} 670 1140 0 0 0.2 0.2 {}
T {single-level NOR: pulse = lead and not trail, gated} 800 1050 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 800 1150 0 0 {name=R9 w=1e-6 l=1.17e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 800 1120 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 1180 0 0 {name=l136 sig_type=std_logic lab=pulse_p}
T {375 ohm: 0.3 V at 0.8 mA} 820 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1150 0 0 {name=R10 w=1e-6 l=1.17e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 900 1120 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 1180 0 0 {name=l138 sig_type=std_logic lab=pulse_n}
C {sg13g2_pr/npn13G2.sym} 800 1300 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 1270 0 0 {name=l139 sig_type=std_logic lab=pulse_p}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l140 sig_type=std_logic lab=ld_n}
C {devices/lab_pin.sym} 820 1330 0 0 {name=l141 sig_type=std_logic lab=nor_emitter}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l142 sig_type=std_logic lab=vss}
T {lead: pulse starts as it falls} 760 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 950 1300 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 970 1270 0 0 {name=l143 sig_type=std_logic lab=pulse_p}
C {devices/lab_pin.sym} 930 1300 0 0 {name=l144 sig_type=std_logic lab=tr_p}
C {devices/lab_pin.sym} 970 1330 0 0 {name=l145 sig_type=std_logic lab=nor_emitter}
C {devices/lab_pin.sym} 970 1300 0 0 {name=l146 sig_type=std_logic lab=vss}
T {trail: ends the pulse} 910 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1100 1300 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1120 1270 0 0 {name=l147 sig_type=std_logic lab=pulse_n}
C {devices/lab_pin.sym} 1080 1300 0 0 {name=l148 sig_type=std_logic lab=mid_level}
C {devices/lab_pin.sym} 1120 1330 0 0 {name=l149 sig_type=std_logic lab=nor_emitter}
C {devices/lab_pin.sym} 1120 1300 0 0 {name=l150 sig_type=std_logic lab=vss}
T {reference side} 1060 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1250 1300 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1270 1270 0 0 {name=l151 sig_type=std_logic lab=pulse_p}
C {devices/lab_pin.sym} 1230 1300 0 0 {name=l152 sig_type=std_logic lab=disable}
C {devices/lab_pin.sym} 1270 1330 0 0 {name=l153 sig_type=std_logic lab=nor_emitter}
C {devices/lab_pin.sym} 1270 1300 0 0 {name=l154 sig_type=std_logic lab=vss}
T {inj_en low holds pulse_p low} 1210 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1450 0 0 {name=M7 l=0.5u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1420 0 0 {name=l155 sig_type=std_logic lab=nor_emitter}
C {devices/lab_pin.sym} 880 1450 0 0 {name=l156 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 920 1480 0 0 {name=l157 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1450 0 0 {name=l158 sig_type=std_logic lab=vss}
T {0.8 mA tail drives the pair} 940 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1150 0 0 {name=Cw4 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1400 1120 0 0 {name=l159 sig_type=std_logic lab=pulse_p}
C {devices/lab_pin.sym} 1400 1180 0 0 {name=l160 sig_type=std_logic lab=vss}
T {route to injpair} 1420 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1450 1150 0 0 {name=Cw5 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1450 1120 0 0 {name=l161 sig_type=std_logic lab=pulse_n}
C {devices/lab_pin.sym} 1450 1180 0 0 {name=l162 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1550 1300 0 0 {name=MC5 l=0.45u w=3u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1570 1270 0 0 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1530 1300 0 0 {name=l164 sig_type=std_logic lab=pulse_p}
C {devices/lab_pin.sym} 1570 1330 0 0 {name=l165 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1570 1300 0 0 {name=l166 sig_type=std_logic lab=vss}
T {HV MOS load, 3 um: moves the pulse's edges toward the strobes' (centre offset 2.6 ps at tt)} 1590 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1300 0 0 {name=MC6 l=0.45u w=3u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1270 0 0 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 1300 0 0 {name=l168 sig_type=std_logic lab=pulse_n}
C {devices/lab_pin.sym} 1720 1330 0 0 {name=l169 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 1300 0 0 {name=l170 sig_type=std_logic lab=vss}
T {lead strobe gate: the NOR's opening edge, full swing} 0 1650 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1750 0 0 {name=R19 w=1e-6 l=2.04e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 0 1720 0 0 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 1780 0 0 {name=l172 sig_type=std_logic lab=lead_p}
T {600 ohm: 0.3 V at 0.5 mA} 20 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 1750 0 0 {name=R20 w=1e-6 l=2.04e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 100 1720 0 0 {name=l173 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 1780 0 0 {name=l174 sig_type=std_logic lab=lead_n}
C {sg13g2_pr/npn13G2.sym} 0 1900 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 1870 0 0 {name=l175 sig_type=std_logic lab=lead_p}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l176 sig_type=std_logic lab=ld_n}
C {devices/lab_pin.sym} 20 1930 0 0 {name=l177 sig_type=std_logic lab=lead_emitter}
C {devices/lab_pin.sym} 20 1900 0 0 {name=l178 sig_type=std_logic lab=vss}
T {as Q7} -40 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 450 1900 0 0 {name=Q21 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 470 1870 0 0 {name=l187 sig_type=std_logic lab=lead_n}
C {devices/lab_pin.sym} 430 1900 0 0 {name=l188 sig_type=std_logic lab=mid_gate}
C {devices/lab_pin.sym} 470 1930 0 0 {name=l189 sig_type=std_logic lab=lead_emitter}
C {devices/lab_pin.sym} 470 1900 0 0 {name=l190 sig_type=std_logic lab=vss}
T {as Q9, on the gates' reference} 410 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 50 2050 0 0 {name=M15 l=0.5u w=2u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 70 2020 0 0 {name=l191 sig_type=std_logic lab=lead_emitter}
C {devices/lab_pin.sym} 30 2050 0 0 {name=l192 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 70 2080 0 0 {name=l193 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 70 2050 0 0 {name=l194 sig_type=std_logic lab=vss}
T {0.5 mA tail} 90 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 550 1750 0 0 {name=Cw9 model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 550 1720 0 0 {name=l195 sig_type=std_logic lab=lead_p}
C {devices/lab_pin.sym} 550 1780 0 0 {name=l196 sig_type=std_logic lab=vss}
T {route to the early/late flop} 570 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1750 0 0 {name=Cw10 model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 600 1720 0 0 {name=l197 sig_type=std_logic lab=lead_n}
C {devices/lab_pin.sym} 600 1780 0 0 {name=l198 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1900 0 0 {name=MC7 l=0.45u w=9.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1870 0 0 {name=l199 sig_type=std_logic lab=weak_b}
C {devices/lab_pin.sym} 680 1900 0 0 {name=l200 sig_type=std_logic lab=lead_p}
C {devices/lab_pin.sym} 720 1930 0 0 {name=l201 sig_type=std_logic lab=weak_b}
C {devices/lab_pin.sym} 720 1900 0 0 {name=l202 sig_type=std_logic lab=vss}
T {trim in while strong: channel at 0 V inverts, at vdig it is off; weak: lead earlier; 9.5 um: the weak early turn about 6 ps before the strong} 740 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 1900 0 0 {name=MC8 l=0.45u w=9.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 870 1870 0 0 {name=l203 sig_type=std_logic lab=weak_b}
C {devices/lab_pin.sym} 830 1900 0 0 {name=l204 sig_type=std_logic lab=lead_n}
C {devices/lab_pin.sym} 870 1930 0 0 {name=l205 sig_type=std_logic lab=weak_b}
C {devices/lab_pin.sym} 870 1900 0 0 {name=l206 sig_type=std_logic lab=vss}
T {trail strobe gate: the NOR's closing edge, outputs crossed, full swing} 1000 1650 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1000 1750 0 0 {name=R21 w=1e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 1000 1720 0 0 {name=l207 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 1780 0 0 {name=l208 sig_type=std_logic lab=trail_n}
T {500 ohm: 0.3 V at 0.6 mA; its edge is a pull-down, so it runs faster than the leading gate to match the NOR} 1020 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 1750 0 0 {name=R22 w=1e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 1100 1720 0 0 {name=l209 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 1780 0 0 {name=l210 sig_type=std_logic lab=trail_p}
C {sg13g2_pr/npn13G2.sym} 1000 1900 0 0 {name=Q22 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 1870 0 0 {name=l211 sig_type=std_logic lab=trail_n}
C {devices/lab_pin.sym} 980 1900 0 0 {name=l212 sig_type=std_logic lab=tr_p}
C {devices/lab_pin.sym} 1020 1930 0 0 {name=l213 sig_type=std_logic lab=trail_emitter}
C {devices/lab_pin.sym} 1020 1900 0 0 {name=l214 sig_type=std_logic lab=vss}
T {as Q8} 960 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1450 1900 0 0 {name=Q26 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1470 1870 0 0 {name=l223 sig_type=std_logic lab=trail_p}
C {devices/lab_pin.sym} 1430 1900 0 0 {name=l224 sig_type=std_logic lab=mid_gate}
C {devices/lab_pin.sym} 1470 1930 0 0 {name=l225 sig_type=std_logic lab=trail_emitter}
C {devices/lab_pin.sym} 1470 1900 0 0 {name=l226 sig_type=std_logic lab=vss}
T {as Q9, on the gates' reference} 1410 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 2050 0 0 {name=M16 l=0.5u w=2u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 2020 0 0 {name=l227 sig_type=std_logic lab=trail_emitter}
C {devices/lab_pin.sym} 1030 2050 0 0 {name=l228 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1070 2080 0 0 {name=l229 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1070 2050 0 0 {name=l230 sig_type=std_logic lab=vss}
T {0.6 mA tail} 1090 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1550 1750 0 0 {name=Cw11 model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 1550 1720 0 0 {name=l231 sig_type=std_logic lab=trail_p}
C {devices/lab_pin.sym} 1550 1780 0 0 {name=l232 sig_type=std_logic lab=vss}
T {route to the early/late flop} 1570 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1750 0 0 {name=Cw12 model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 1600 1720 0 0 {name=l233 sig_type=std_logic lab=trail_n}
C {devices/lab_pin.sym} 1600 1780 0 0 {name=l234 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1900 0 0 {name=MC11 l=0.45u w=0.9u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1870 0 0 {name=l243 sig_type=std_logic lab=weak_b}
C {devices/lab_pin.sym} 1980 1900 0 0 {name=l244 sig_type=std_logic lab=trail_p}
C {devices/lab_pin.sym} 2020 1930 0 0 {name=l245 sig_type=std_logic lab=weak_b}
C {devices/lab_pin.sym} 2020 1900 0 0 {name=l246 sig_type=std_logic lab=vss}
T {trail trim in while strong, as MC7: weak: trail earlier, so the weak band centres on the weak null, about 3 ps before the strong; 0.9 um} 2040 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2150 1900 0 0 {name=MC12 l=0.45u w=0.9u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2170 1870 0 0 {name=l247 sig_type=std_logic lab=weak_b}
C {devices/lab_pin.sym} 2130 1900 0 0 {name=l248 sig_type=std_logic lab=trail_n}
C {devices/lab_pin.sym} 2170 1930 0 0 {name=l249 sig_type=std_logic lab=weak_b}
C {devices/lab_pin.sym} 2170 1900 0 0 {name=l250 sig_type=std_logic lab=vss}
T {mid level, half the swing below vdd} 0 2250 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 2350 0 0 {name=R11 w=1e-6 l=5.56e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 0 2320 0 0 {name=l251 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 2380 0 0 {name=l252 sig_type=std_logic lab=mid_level}
T {1.5 kohm at 0.1 mA: 0.15 V, tracks the loads} 20 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 150 2500 0 0 {name=Q24 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 170 2470 0 0 {name=l253 sig_type=std_logic lab=mid_gate}
C {devices/lab_pin.sym} 130 2500 0 0 {name=l254 sig_type=std_logic lab=vdig}
C {devices/lab_pin.sym} 170 2530 0 0 {name=l255 sig_type=std_logic lab=mid_cascode}
C {devices/lab_pin.sym} 170 2500 0 0 {name=l256 sig_type=std_logic lab=vss}
T {cascode: keeps vdd off the LV sink} 110 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 2650 0 0 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 2620 0 0 {name=l257 sig_type=std_logic lab=mid_cascode}
C {devices/lab_pin.sym} 130 2650 0 0 {name=l258 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 170 2680 0 0 {name=l259 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 2650 0 0 {name=l260 sig_type=std_logic lab=vss}
T {one bias unit} 190 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 2350 0 0 {name=C5 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2320 0 0 {name=l261 sig_type=std_logic lab=mid_level}
C {devices/lab_pin.sym} 300 2380 0 0 {name=l262 sig_type=std_logic lab=vss}
T {600 fF: the NOR's reference base kicks it} 320 2340 0 0 0.2 0.2 {}
T {enable level shift} 800 2250 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 800 2350 0 0 {name=R12 w=1e-6 l=22.8e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 800 2320 0 0 {name=l263 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 2380 0 0 {name=l264 sig_type=std_logic lab=disable}
T {6 kohm at 50 uA: CML low level} 820 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2500 0 0 {name=M9 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2470 0 0 {name=l265 sig_type=std_logic lab=disable}
C {devices/lab_pin.sym} 780 2500 0 0 {name=l266 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 820 2530 0 0 {name=l267 sig_type=std_logic lab=enable_source}
C {devices/lab_pin.sym} 820 2500 0 0 {name=l268 sig_type=std_logic lab=vss}
T {HV: vdd on the drain, gate at 0; wide for the 1.2 V drive} 840 2490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 950 2500 0 0 {name=M10 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 970 2470 0 0 {name=l269 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 930 2500 0 0 {name=l270 sig_type=std_logic lab=enable_bar}
C {devices/lab_pin.sym} 970 2530 0 0 {name=l271 sig_type=std_logic lab=enable_source}
C {devices/lab_pin.sym} 970 2500 0 0 {name=l272 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 875 2650 0 0 {name=M11 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 895 2620 0 0 {name=l273 sig_type=std_logic lab=enable_source}
C {devices/lab_pin.sym} 855 2650 0 0 {name=l274 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 895 2680 0 0 {name=l275 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 895 2650 0 0 {name=l276 sig_type=std_logic lab=vss}
T {half a bias unit} 915 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 450 2350 0 0 {name=R17 w=4e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 450 2320 0 0 {name=l277 sig_type=std_logic lab=mid_level}
C {devices/lab_pin.sym} 450 2380 0 0 {name=l278 sig_type=std_logic lab=mid_gate}
T {150 ohm: the strobe gates' reference 7.5 mV below the NOR's; narrows the spacing, most where edges are slow (slow corner)} 470 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 2350 0 0 {name=C6 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 2320 0 0 {name=l279 sig_type=std_logic lab=mid_gate}
C {devices/lab_pin.sym} 600 2380 0 0 {name=l280 sig_type=std_logic lab=vss}
T {600 fF: two gate bases kick it} 620 2340 0 0 0.2 0.2 {}
T {delay capacitors' channel level} 1200 2250 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1200 2350 0 0 {name=R23 w=1e-6 l=145e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 1200 2320 0 0 {name=l281 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 2380 0 0 {name=l282 sig_type=std_logic lab=vx}
T {37.8 kohm over 22.2 kohm: vx = 0.37 vdd, 25 uA} 1220 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 2500 0 0 {name=R24 w=1e-6 l=85.1e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 1200 2470 0 0 {name=l283 sig_type=std_logic lab=vx}
C {devices/lab_pin.sym} 1200 2530 0 0 {name=l284 sig_type=std_logic lab=vss}
T {same type as R23: the ratio holds over the corners} 1220 2490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 2350 0 0 {name=C7 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 2320 0 0 {name=l285 sig_type=std_logic lab=vx}
C {devices/lab_pin.sym} 1400 2380 0 0 {name=l286 sig_type=std_logic lab=vss}
T {600 fF: the differential caps' channel charge mostly cancels; this holds the rest} 1420 2340 0 0 0.2 0.2 {}
