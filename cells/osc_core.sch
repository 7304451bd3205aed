v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {osc_core.sch   cross-coupled npn13G2 pair, tail DAC} -40 -260 0 0 0.4 0.4 {}
T {Junction areas: pre-layout, the kit model computes AS/AD/PS/PD from w and ng.} -40 -220 0 0 0.2 0.2 {}
T {Tail = (64 + 6 amp0 + 12 amp1 + 24 amp2) half units of 50 uA nominal; each group behind its own series switch.} -40 -200 0 0 0.2 0.2 {}
T {Logic levels on vdig; the only device on vdd besides the pair is the HV divider switch (1.5 V across it when off).} -40 -180 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -120 0 0 {name=p1 lab=tp}
C {devices/iopin.sym} -200 -90 0 0 {name=p2 lab=tn}
C {devices/ipin.sym} -200 -60 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -200 -30 0 0 {name=p4 lab=amp0}
C {devices/ipin.sym} -200 0 0 0 {name=p5 lab=amp1}
C {devices/ipin.sym} -200 30 0 0 {name=p6 lab=amp2}
C {devices/ipin.sym} -200 60 0 0 {name=p7 lab=nbias}
C {devices/iopin.sym} -200 90 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -200 120 0 0 {name=p9 lab=vdig}
C {devices/iopin.sym} -200 150 0 0 {name=p10 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=tp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=b1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {Nx 3: 5 mA peak under ikf} 40 10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=tn}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=b2}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {matched to Q1} 240 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CC1 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l9 lab=tn}
C {devices/lab_pin.sym} 400 30 0 0 {name=l10 lab=b1}
T {75 fF coupling to the base} 440 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CC2 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l11 lab=tp}
C {devices/lab_pin.sym} 600 30 0 0 {name=l12 lab=b2}
T {matched to CC1} 640 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RB1 w=0.5e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=vb}
C {devices/lab_pin.sym} 800 30 0 0 {name=l14 lab=b1}
T {5 kohm, 25x tank Rp} 840 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=RB2 w=0.5e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l15 lab=vb}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l16 lab=b2}
T {matched to RB1} 1040 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RT w=0.5e-6 l=4.5e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l18 lab=vb}
T {divider top, vb 1.2 V: tail near 0.5 V} 1240 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=RD w=0.5e-6 l=18e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l19 lab=vb}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l20 lab=vdiv}
T {divider bottom, 100 uA} 1440 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=CB model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l21 lab=vb}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l22 lab=vss}
T {150 fF, quiets vb} 1640 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MDV l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l23 lab=vdiv}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l24 lab=en_b}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l26 lab=vss}
T {HV: holds vdd when off} 1840 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MUB l=0.5u w=1u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l27 lab=db}
C {devices/lab_pin.sym} -20 200 0 0 {name=l28 lab=ng}
C {devices/lab_pin.sym} 20 230 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l30 lab=vss}
T {base, 64 half units} 40 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MU0 l=0.5u w=1u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l31 lab=d0}
C {devices/lab_pin.sym} 180 200 0 0 {name=l32 lab=ng}
C {devices/lab_pin.sym} 220 230 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 220 200 0 0 {name=l34 lab=vss}
T {amp0, 6 half units} 240 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MU1 l=0.5u w=1u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l35 lab=d1}
C {devices/lab_pin.sym} 380 200 0 0 {name=l36 lab=ng}
C {devices/lab_pin.sym} 420 230 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 420 200 0 0 {name=l38 lab=vss}
T {amp1, 12 half units} 440 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MU2 l=0.5u w=1u ng=1 m=24 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l39 lab=d2}
C {devices/lab_pin.sym} 580 200 0 0 {name=l40 lab=ng}
C {devices/lab_pin.sym} 620 230 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 620 200 0 0 {name=l42 lab=vss}
T {amp2, 24 half units} 640 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MSB l=0.13u w=64u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l43 lab=tail}
C {devices/lab_pin.sym} 780 200 0 0 {name=l44 lab=en_b}
C {devices/lab_pin.sym} 820 230 0 0 {name=l45 lab=db}
C {devices/lab_pin.sym} 820 200 0 0 {name=l46 lab=vss}
T {base switch, 1u a half unit: 50 mV} 840 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MS0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l47 lab=tail}
C {devices/lab_pin.sym} 980 200 0 0 {name=l48 lab=a0_b}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l49 lab=d0}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l50 lab=vss}
T {same density} 1040 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MS1 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l51 lab=tail}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l52 lab=a1_b}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l53 lab=d1}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l54 lab=vss}
T {same density} 1240 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MS2 l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l55 lab=tail}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l56 lab=a2_b}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l57 lab=d2}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l58 lab=vss}
T {same density} 1440 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MPASSN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l59 lab=nbias}
C {devices/lab_pin.sym} -20 400 0 0 {name=l60 lab=en_b}
C {devices/lab_pin.sym} 20 430 0 0 {name=l61 lab=ng}
C {devices/lab_pin.sym} 20 400 0 0 {name=l62 lab=vss}
T {tail gate pass} 40 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MPASSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 430 0 0 {name=l63 lab=ng}
C {devices/lab_pin.sym} 180 400 0 0 {name=l64 lab=enb}
C {devices/lab_pin.sym} 220 370 0 0 {name=l65 lab=nbias}
C {devices/lab_pin.sym} 220 400 0 0 {name=l66 lab=vdig}
T {tail gate pass, well on vdig} 240 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l67 lab=ng}
C {devices/lab_pin.sym} 380 400 0 0 {name=l68 lab=enb}
C {devices/lab_pin.sym} 420 430 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 420 400 0 0 {name=l70 lab=vss}
T {off: tail gate to vss} 440 410 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 600 400 0 0 {name=x1 VDD=vdig VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 560 400 0 0 {name=l71 lab=en}
C {devices/lab_pin.sym} 640 400 0 0 {name=l72 lab=en_b}
T {en buffer, x4: en_b's step as the tail starts settles by 0.5 ns (x1 into 400 fF: over 2 ns)} 640 410 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 400 0 0 {name=x2 VDD=vdig VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 760 400 0 0 {name=l73 lab=en}
C {devices/lab_pin.sym} 840 400 0 0 {name=l74 lab=enb}
T {en inverter} 840 410 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1000 400 0 0 {name=x3 VDD=vdig VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 960 400 0 0 {name=l75 lab=amp0}
C {devices/lab_pin.sym} 1040 400 0 0 {name=l76 lab=a0_b}
T {amp0 driver} 1040 410 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1200 400 0 0 {name=x4 VDD=vdig VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1160 400 0 0 {name=l77 lab=amp1}
C {devices/lab_pin.sym} 1240 400 0 0 {name=l78 lab=a1_b}
T {amp1 driver} 1240 410 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1400 400 0 0 {name=x5 VDD=vdig VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1360 400 0 0 {name=l79 lab=amp2}
C {devices/lab_pin.sym} 1440 400 0 0 {name=l80 lab=a2_b}
T {amp2 driver} 1440 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CG0 model=cap_cmim w=16.4u l=16.4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l81 lab=en_b}
C {devices/lab_pin.sym} 0 830 0 0 {name=l82 lab=vss}
T {400 fF: 6x XMSB's gate to tail and db (about 60 fF); the tail's 0.31 V p-p at 2 f0 leaves 41 mV p-p on en_b at fast (100 fF: 106 mV)} 40 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 800 0 0 {name=CG1 model=cap_cmim w=4.47u l=4.47u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 770 0 0 {name=l83 lab=a0_b}
C {devices/lab_pin.sym} 200 830 0 0 {name=l84 lab=vss}
T {30 fF: holds the switch gate against the tail's swing} 240 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 800 0 0 {name=CG2 model=cap_cmim w=4.47u l=4.47u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 770 0 0 {name=l85 lab=a1_b}
C {devices/lab_pin.sym} 400 830 0 0 {name=l86 lab=vss}
T {30 fF: holds the switch gate against the tail's swing} 440 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=CG3 model=cap_cmim w=4.47u l=4.47u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 770 0 0 {name=l87 lab=a2_b}
C {devices/lab_pin.sym} 600 830 0 0 {name=l88 lab=vss}
T {30 fF: holds the switch gate against the tail's swing} 640 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l89 lab=tp}
C {devices/lab_pin.sym} 0 630 0 0 {name=l90 lab=vss}
T {wire: collector to tank} 40 610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 600 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 200 570 0 0 {name=l91 lab=tn}
C {devices/lab_pin.sym} 200 630 0 0 {name=l92 lab=vss}
T {wire: collector to tank} 240 610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 600 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 400 570 0 0 {name=l93 lab=b1}
C {devices/lab_pin.sym} 400 630 0 0 {name=l94 lab=vss}
T {wire: base} 440 610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 600 570 0 0 {name=l95 lab=b2}
C {devices/lab_pin.sym} 600 630 0 0 {name=l96 lab=vss}
T {wire: base} 640 610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=CW5 model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 0 {name=l97 lab=tail}
C {devices/lab_pin.sym} 800 630 0 0 {name=l98 lab=vss}
T {wire: emitters and switches} 840 610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 600 0 0 {name=CW6 model=cparasitic C=6f spiceprefix=X}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l99 lab=ng}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l100 lab=vss}
T {wire: tail gates} 1040 610 0 0 0.2 0.2 {}
