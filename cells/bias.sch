v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch   beta-multiplier bias, nbias for 100 uA tail units} -40 -200 0 0 0.4 0.4 {}
T {Junction areas: pre-layout, the kit model computes AS/AD/PS/PD from w and ng.} -40 -160 0 0 0.2 0.2 {}
T {en is a vdig-level input; its inverters run on vdd as HV devices, as do the switches whose gates swing to vdd.} -40 -140 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -100 0 0 {name=p1 lab=en}
C {devices/opin.sym} -200 -70 0 0 {name=p2 lab=nbias}
C {devices/iopin.sym} -200 -40 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 -10 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pg}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=n1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {core mirror, long for ro} 40 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP2 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=pg}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=pg}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
T {core diode, Vsg 0.9 V at 100 uA} 240 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP3 l=1u w=10u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=pg}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=nd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
T {x2 mirror, 200 uA out} 440 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MPOFF l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=env}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=pg}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
T {HV off: pg to vdd} 640 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MPS l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=enb}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 lab=x}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
T {HV start-up pull-up, few uA} 840 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MPI1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=en}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l23 lab=enb}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdd}
T {en inverter} 1040 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPI2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=enb}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l27 lab=env}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=vdd}
T {en at vdd level} 1240 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l29 lab=n1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l30 lab=n1}
C {devices/lab_pin.sym} 20 230 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l32 lab=vss}
T {1x, long for matching} 40 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MN2 l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l33 lab=pg}
C {devices/lab_pin.sym} 180 200 0 0 {name=l34 lab=n1}
C {devices/lab_pin.sym} 220 230 0 0 {name=l35 lab=ns}
C {devices/lab_pin.sym} 220 200 0 0 {name=l36 lab=vss}
T {K = 4, I = 2(1-1/sqrt K)^2 / (beta R^2)} 240 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MN3 l=0.5u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l37 lab=nd}
C {devices/lab_pin.sym} 380 200 0 0 {name=l38 lab=nd}
C {devices/lab_pin.sym} 420 230 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 420 200 0 0 {name=l40 lab=vss}
T {2 tail units as diode} 440 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MNOFF1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l41 lab=n1}
C {devices/lab_pin.sym} 580 200 0 0 {name=l42 lab=enb}
C {devices/lab_pin.sym} 620 230 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 620 200 0 0 {name=l44 lab=vss}
T {HV off: core to zero} 640 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MNOFF2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l45 lab=nbias}
C {devices/lab_pin.sym} 780 200 0 0 {name=l46 lab=enb}
C {devices/lab_pin.sym} 820 230 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 820 200 0 0 {name=l48 lab=vss}
T {HV off: nbias to vss} 840 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MNS1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l49 lab=pg}
C {devices/lab_pin.sym} 980 200 0 0 {name=l50 lab=x}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l51 lab=n1}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l52 lab=vss}
T {HV start-up kick pg to n1} 1040 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MNS2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l53 lab=x}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l54 lab=n1}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l56 lab=vss}
T {running: start-up off} 1240 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=MNS3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l57 lab=x}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l58 lab=enb}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l60 lab=vss}
T {HV off: start-up held off} 1440 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=MNI1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l61 lab=enb}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l62 lab=en}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l64 lab=vss}
T {en inverter} 1640 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 200 0 0 {name=MNI2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l65 lab=env}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l66 lab=enb}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l68 lab=vss}
T {en at vdd level} 1840 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R1 w=1e-6 l=7.8e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 0 370 0 0 {name=l69 lab=ns}
C {devices/lab_pin.sym} 0 430 0 0 {name=l70 lab=vss}
T {2.5 kohm sets 100 uA a branch} 20 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=R2 w=0.5e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 200 370 0 0 {name=l71 lab=nd}
C {devices/lab_pin.sym} 200 430 0 0 {name=l72 lab=nbias}
T {10 kohm filter, no DC current} 220 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 370 0 0 {name=l73 lab=nbias}
C {devices/lab_pin.sym} 400 430 0 0 {name=l74 lab=vss}
T {0.6 pF, filter pole near 25 MHz} 420 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 400 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 600 370 0 0 {name=l75 lab=nbias}
C {devices/lab_pin.sym} 600 430 0 0 {name=l76 lab=vss}
T {wire: nbias route to the blocks} 620 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 400 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 0 {name=l77 lab=pg}
C {devices/lab_pin.sym} 800 430 0 0 {name=l78 lab=vss}
T {wire: local pg net} 820 410 0 0 0.2 0.2 {}
