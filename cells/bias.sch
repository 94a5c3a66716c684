v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -300 -300 0 0 {name=p1 lab=ib_ota1}
C {opin.sym} -300 -260 0 0 {name=p2 lab=ib_cm1}
C {opin.sym} -300 -220 0 0 {name=p3 lab=ib_ota2}
C {opin.sym} -300 -180 0 0 {name=p4 lab=ib_cm2}
C {iopin.sym} -300 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l2 lab=ng}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=np}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
T {core mirror: long L, as its drain sits near vss} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MP2 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 220 -170 0 0 {name=l6 lab=np}
C {lab_pin.sym} 180 -200 0 0 {name=l7 lab=np}
C {lab_pin.sym} 220 -200 0 0 {name=l8 lab=vdd}
T {core mirror diode: 2.5 uA, unit of the output lines} 240 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=ng}
C {lab_pin.sym} 20 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=ng}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vss}
T {K=1 side: weak inversion at 2.5 uA, so I = n kT ln4 / q R} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN2 l=2u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l13 lab=np}
C {lab_pin.sym} 220 30 0 0 {name=l14 lab=nres}
C {lab_pin.sym} 180 0 0 0 {name=l15 lab=ng}
C {lab_pin.sym} 220 0 0 0 {name=l16 lab=vss}
T {K=4: four fingers of the MN1 unit} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 120 0 0 {name=R1 w=1e-6 l=92.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 90 0 0 {name=l17 lab=nres}
C {lab_pin.sym} 220 150 0 0 {name=l18 lab=vss}
T {core resistor 1u x 92.5u, 23.8 kohm at typical, so the core current is v(nres) / 23.8 kohm} 260 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MP3 l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 520 -170 0 0 {name=l20 lab=ib_ota1}
C {lab_pin.sym} 480 -200 0 0 {name=l21 lab=np}
C {lab_pin.sym} 520 -200 0 0 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=MP4 l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 720 -170 0 0 {name=l24 lab=ib_cm1}
C {lab_pin.sym} 680 -200 0 0 {name=l25 lab=np}
C {lab_pin.sym} 720 -200 0 0 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MP5 l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 920 -170 0 0 {name=l28 lab=ib_ota2}
C {lab_pin.sym} 880 -200 0 0 {name=l29 lab=np}
C {lab_pin.sym} 920 -200 0 0 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -200 0 0 {name=MP6 l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1120 -170 0 0 {name=l32 lab=ib_cm2}
C {lab_pin.sym} 1080 -200 0 0 {name=l33 lab=np}
C {lab_pin.sym} 1120 -200 0 0 {name=l34 lab=vdd}
T {output lines: four fingers of the MP2 unit give 10 uA, within 3% down to 0.3 V across at slow} 500 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=MS1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 520 130 0 0 {name=l36 lab=nst}
C {lab_pin.sym} 480 100 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 520 100 0 0 {name=l38 lab=vdd}
T {start-up pull-up: 0.23 to 0.32 uA over corners, always on} 540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=MS2 l=2u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l39 lab=nst}
C {lab_pin.sym} 720 230 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 680 200 0 0 {name=l41 lab=ng}
C {lab_pin.sym} 720 200 0 0 {name=l42 lab=vss}
T {start-up sense: 0.35 of MN1, so nst falls once the core passes about a third of its current} 740 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MS3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l43 lab=np}
C {lab_pin.sym} 920 130 0 0 {name=l44 lab=ng}
C {lab_pin.sym} 880 100 0 0 {name=l45 lab=nst}
C {lab_pin.sym} 920 100 0 0 {name=l46 lab=vss}
T {start-up kick: pulls np down and ng up while nst is high} 940 40 0 0 0.2 0.2 {}
