v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fine_unit.sch   unary fine unit, switched MOS capacitor pair} -40 -240 0 0 0.4 0.4 {}
T {Junction areas: pre-layout, the kit model computes AS/AD/PS/PD from w and ng.} -40 -200 0 0 0.2 0.2 {}
T {Gates on fx (behind the bank's coupler, biased at 0.55 vdd); sources and drains on sw:} -40 -180 0 0 0.2 0.2 {}
T {sw low inverts the channel (on), sw at vdig leaves it off. Hazard: on a node at vdd the gate} -40 -160 0 0 0.2 0.2 {}
T {would cross threshold with the swing, so these units stay behind the coupler.} -40 -140 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -120 0 0 {name=p1 lab=fx_p}
C {devices/iopin.sym} -200 -90 0 0 {name=p2 lab=fx_n}
C {devices/ipin.sym} -200 -60 0 0 {name=p3 lab=sw}
C {devices/iopin.sym} -200 -30 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.23u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=sw}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=fx_p}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=sw}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {0.17 fF on-off at fx} 40 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=0.23u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=sw}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=fx_n}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=sw}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {matched to M1} 240 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CD model=cap_cmim w=2.31u l=2.31u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l9 lab=sw}
C {devices/lab_pin.sym} 400 30 0 0 {name=l10 lab=vss}
T {8 fF: holds sw against fx's swing} 440 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=CW1 model=cparasitic C=0.3f spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l11 lab=sw}
C {devices/lab_pin.sym} 600 30 0 0 {name=l12 lab=vss}
T {wire: control to both devices} 640 10 0 0 0.2 0.2 {}
