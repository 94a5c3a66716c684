v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=outp}
C {ipin.sym} -200 30 0 0 {name=p2 lab=outn}
C {opin.sym} -200 60 0 0 {name=p3 lab=cmc}
C {ipin.sym} -200 90 0 0 {name=p4 lab=vrefcm}
C {iopin.sym} -200 120 0 0 {name=p5 lab=vx}
C {ipin.sym} -200 150 0 0 {name=p6 lab=reset}
C {ipin.sym} -200 180 0 0 {name=p7 lab=reset_b}
C {ipin.sym} -200 210 0 0 {name=p8 lab=ibias}
C {iopin.sym} -200 240 0 0 {name=p9 lab=vdd}
C {iopin.sym} -200 270 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=3u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {bias diode: 10 uA in from the bias block} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M2 l=3u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=bp}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
T {10 uA into the tail diode, a copy of the bias diode finger for finger} 200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M3 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=bp}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=bp}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vdd}
T {tail diode: 1/4 of the tail} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=M4 l=0.26u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=bp}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=ctail}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vdd}
T {tail: 20 uA, 2 um fingers like its diode} 720 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=M5 l=0.26u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=ctail}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=sense}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=cmc}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=ctail}
T {compare pair: short channel keeps the cm poles high} 980 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M6 l=0.26u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=ctail}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=vrefcm}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=cmr}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=ctail}
T {compare pair: matched to M5} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M7 l=1.5u w=3.78u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l25 lab=cmc}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=cmc}
C {lab_pin.sym} 20 250 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=vss}
T {cmc diode: 20 uA, the finger width of the ota loads it mirrors into, so the cmc pole stays above the cm crossover} -60 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 220 0 0 {name=M8 l=1.5u w=3.78u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 1 {name=l29 lab=cmr}
C {lab_pin.sym} 240 220 0 0 {name=l30 lab=cmr}
C {lab_pin.sym} 280 250 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 280 220 0 1 {name=l32 lab=vss}
T {dummy load: balances the pair} 200 270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 220 0 0 {name=R1 w=0.5e-6 l=139.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 190 0 0 {name=l33 lab=outp}
C {lab_pin.sym} 520 250 0 0 {name=l34 lab=sense}
T {sense: 72 kohm, 5 uA, tail over tail plus half of it is 0.6} 460 270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 220 0 0 {name=R2 w=0.5e-6 l=139.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 190 0 0 {name=l35 lab=outn}
C {lab_pin.sym} 780 250 0 0 {name=l36 lab=sense}
T {sense: matched to R1} 720 270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 220 0 0 {name=R3 w=0.5e-6 l=104.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 190 0 0 {name=l37 lab=sense}
C {lab_pin.sym} 1040 250 0 0 {name=l38 lab=tsw}
T {tail: 54 kohm, 5 uA at the active cm} 980 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 220 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 190 0 0 {name=l39 lab=outp}
C {lab_pin.sym} 1300 250 0 0 {name=l40 lab=sense}
T {bypass: keeps the cm loop fast} 1240 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 440 0 0 {name=C2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 410 0 0 {name=l41 lab=outn}
C {lab_pin.sym} 0 470 0 0 {name=l42 lab=sense}
T {bypass: matched to C1} -60 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 440 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 1 {name=l43 lab=tsw}
C {lab_pin.sym} 240 440 0 0 {name=l44 lab=reset_b}
C {lab_pin.sym} 280 470 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 280 440 0 1 {name=l46 lab=vss}
T {active tail switch: 1% of the tail resistor} 200 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 440 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 1 {name=l47 lab=tsw}
C {lab_pin.sym} 500 440 0 0 {name=l48 lab=reset}
C {lab_pin.sym} 540 470 0 1 {name=l49 lab=vx}
C {lab_pin.sym} 540 440 0 1 {name=l50 lab=vss}
T {reset tail switch: to vx} 460 490 0 0 0.2 0.2 {}
