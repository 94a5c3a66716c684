v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {each section: 1 kohm rppd, w 2 um for low noise and matching} -80 -300 0 0 0.2 0.2 {}
T {each shunt: about 35 ohm at ss, 1.08 V, -40 C, so two sections leave a residue near 0.1%} -80 -270 0 0 0.2 0.2 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -200 0 0 {name=p3 lab=outp}
C {opin.sym} -300 -160 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=phi1}
C {iopin.sym} -300 -120 0 0 {name=p6 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2e-6 l=7.45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=midp}
T {1 kohm} 20 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=M1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=midp}
C {lab_pin.sym} 80 60 0 0 {name=l4 lab=phi1}
C {lab_pin.sym} 120 90 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 120 60 0 0 {name=l6 lab=vss}
T {shunt: 20/0.13, 4 fingers} 140 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R2 w=2e-6 l=7.45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l7 lab=midp}
C {lab_pin.sym} 200 30 0 0 {name=l8 lab=outp}
T {1 kohm} 220 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=M2 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 280 60 0 0 {name=l10 lab=phi1}
C {lab_pin.sym} 320 90 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 320 60 0 0 {name=l12 lab=vss}
T {shunt: 20/0.13, 4 fingers} 340 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R3 w=2e-6 l=7.45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l13 lab=inn}
C {lab_pin.sym} 0 230 0 0 {name=l14 lab=midn}
T {1 kohm} 20 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 260 0 0 {name=M3 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 230 0 0 {name=l15 lab=midn}
C {lab_pin.sym} 80 260 0 0 {name=l16 lab=phi1}
C {lab_pin.sym} 120 290 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 120 260 0 0 {name=l18 lab=vss}
T {shunt: 20/0.13, 4 fingers} 140 270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=R4 w=2e-6 l=7.45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 0 {name=l19 lab=midn}
C {lab_pin.sym} 200 230 0 0 {name=l20 lab=outn}
T {1 kohm} 220 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 260 0 0 {name=M4 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l21 lab=outn}
C {lab_pin.sym} 280 260 0 0 {name=l22 lab=phi1}
C {lab_pin.sym} 320 290 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 320 260 0 0 {name=l24 lab=vss}
T {shunt: 20/0.13, 4 fingers} 340 270 0 0 0.2 0.2 {}
