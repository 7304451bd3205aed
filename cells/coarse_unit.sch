v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coarse_unit.sch   binary coarse unit, MIM pair and switch} -40 -240 0 0 0.4 0.4 {}
T {Junction areas: pre-layout, the kit model computes AS/AD/PS/PD from w and ng.} -40 -200 0 0 0.2 0.2 {}
T {Off, the switch nodes sit near 0.7 V so their swing stays within 0 to 1.32 V;} -40 -180 0 0 0.2 0.2 {}
T {on, they sit at vlo (about 0.1 V) so the swing across the switch stays above vss.} -40 -160 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -120 0 0 {name=p1 lab=tp}
C {devices/iopin.sym} -200 -90 0 0 {name=p2 lab=tn}
C {devices/ipin.sym} -200 -60 0 0 {name=p3 lab=sw}
C {devices/iopin.sym} -200 -30 0 0 {name=p4 lab=vlo}
C {devices/iopin.sym} -200 0 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 30 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=2.07u l=2.07u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=tp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=sa}
T {6.4 fF, about 39 MHz a unit at tt; 2.07 um, not 2.1, for fine range over 2 steps at slow} 40 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2 model=cap_cmim w=2.07u l=2.07u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 lab=tn}
C {devices/lab_pin.sym} 200 30 0 0 {name=l4 lab=sb}
T {matched to C1} 240 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MS l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=sa}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=sw}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=sb}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {on, Q near 28 at 12.8 GHz} 440 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R1 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l9 lab=lvl}
C {devices/lab_pin.sym} 600 30 0 0 {name=l10 lab=sa}
T {40 kohm, level bias} 640 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R2 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l11 lab=lvl}
C {devices/lab_pin.sym} 800 30 0 0 {name=l12 lab=sb}
T {matched to R1} 840 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MPL l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l13 lab=lvl}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 lab=sw}
C {devices/lab_pin.sym} 20 170 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 20 200 0 0 {name=l16 lab=vdd}
T {HV weak pull-up: 1.5 V gate to source when off} 40 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MNL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l17 lab=lvl}
C {devices/lab_pin.sym} 180 200 0 0 {name=l18 lab=sw}
C {devices/lab_pin.sym} 220 230 0 0 {name=l19 lab=vlo}
C {devices/lab_pin.sym} 220 200 0 0 {name=l20 lab=vss}
T {on: switch nodes to vlo} 240 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MCL l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l21 lab=lvl}
C {devices/lab_pin.sym} 380 200 0 0 {name=l22 lab=lvl}
C {devices/lab_pin.sym} 420 230 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 200 0 0 {name=l24 lab=vss}
T {off level clamp, one Vgs} 440 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=CW1 model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=l25 lab=sa}
C {devices/lab_pin.sym} 0 430 0 0 {name=l26 lab=vss}
T {wire: MIM to switch} 40 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 400 0 0 {name=CW2 model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 200 370 0 0 {name=l27 lab=sb}
C {devices/lab_pin.sym} 200 430 0 0 {name=l28 lab=vss}
T {wire: MIM to switch} 240 410 0 0 0.2 0.2 {}
