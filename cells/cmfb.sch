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
C {ipin.sym} -200 210 0 0 {name=p8 lab=bp_tail}
C {iopin.sym} -200 240 0 0 {name=p9 lab=vdd}
C {iopin.sym} -200 270 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M4 l=0.5u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l2 lab=bp_tail}
C {lab_pin.sym} 20 290 0 1 {name=l3 lab=ctail}
C {lab_pin.sym} 20 260 0 1 {name=l4 lab=vdd}
T {tail: four fingers on the ota tail gate, 40 uA, so tail, bleed and loads balance by finger count} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 260 0 0 {name=M5 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 1 {name=l5 lab=ctail}
C {lab_pin.sym} 240 260 0 0 {name=l6 lab=sense}
C {lab_pin.sym} 280 290 0 1 {name=l7 lab=cmc}
C {lab_pin.sym} 280 260 0 1 {name=l8 lab=ctail}
T {compare pair: small, so the cm poles stay high; the slow path takes out its offset} 200 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 260 0 0 {name=M6 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l9 lab=ctail}
C {lab_pin.sym} 500 260 0 0 {name=l10 lab=vrefcm}
C {lab_pin.sym} 540 290 0 1 {name=l11 lab=cmr}
C {lab_pin.sym} 540 260 0 1 {name=l12 lab=ctail}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 260 0 0 {name=M7 l=1.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 230 0 1 {name=l13 lab=cmc}
C {lab_pin.sym} 760 260 0 0 {name=l14 lab=cmc}
C {lab_pin.sym} 800 290 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 800 260 0 1 {name=l16 lab=vss}
T {cmc diode and its dummy: one load finger each} 720 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=M8 l=1.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l17 lab=cmr}
C {lab_pin.sym} 1020 260 0 0 {name=l18 lab=cmr}
C {lab_pin.sym} 1060 290 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1060 260 0 1 {name=l20 lab=vss}
C {sg13g2_pr/rppd.sym} 1300 260 0 0 {name=R1 w=0.5e-6 l=139.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 230 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 1300 290 0 0 {name=l22 lab=sense}
T {sense: 72 kohm each, output weight 0.596} 1240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 260 0 0 {name=R2 w=0.5e-6 l=139.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 230 0 0 {name=l23 lab=outn}
C {lab_pin.sym} 1560 290 0 0 {name=l24 lab=sense}
C {sg13g2_pr/rppd.sym} 1820 260 0 0 {name=R3 w=0.5e-6 l=104.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 230 0 0 {name=l25 lab=sense}
C {lab_pin.sym} 1820 290 0 0 {name=l26 lab=tsw}
T {tail: 54 kohm, weight 0.404} 1760 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 480 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=l27 lab=outp}
C {lab_pin.sym} 0 510 0 0 {name=l28 lab=sense}
T {bypass: the sense node follows the outputs above the divider pole; larger caps slow the cm settling in each phase} -60 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 480 0 0 {name=C2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 450 0 0 {name=l29 lab=outn}
C {lab_pin.sym} 260 510 0 0 {name=l30 lab=sense}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 480 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 450 0 1 {name=l31 lab=tsw}
C {lab_pin.sym} 500 480 0 0 {name=l32 lab=reset_b}
C {lab_pin.sym} 540 510 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 540 480 0 1 {name=l34 lab=vss}
T {active tail switch: 1% of the tail resistor} 460 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 480 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 450 0 1 {name=l35 lab=tsw}
C {lab_pin.sym} 760 480 0 0 {name=l36 lab=reset}
C {lab_pin.sym} 800 510 0 1 {name=l37 lab=vx}
C {lab_pin.sym} 800 480 0 1 {name=l38 lab=vss}
T {reset tail switch: to vx} 720 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 480 0 0 {name=M11A l=0.5u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 450 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1020 480 0 0 {name=l40 lab=bp_tail}
C {lab_pin.sym} 1060 510 0 1 {name=l41 lab=st1}
C {lab_pin.sym} 1060 480 0 1 {name=l42 lab=vdd}
T {slow path tail: four tail fingers in series, about 2.5 uA} 980 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 480 0 0 {name=M11B l=0.5u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 450 0 1 {name=l43 lab=st1}
C {lab_pin.sym} 1280 480 0 0 {name=l44 lab=bp_tail}
C {lab_pin.sym} 1320 510 0 1 {name=l45 lab=st2}
C {lab_pin.sym} 1320 480 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 480 0 0 {name=M11C l=0.5u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 450 0 1 {name=l47 lab=st2}
C {lab_pin.sym} 1540 480 0 0 {name=l48 lab=bp_tail}
C {lab_pin.sym} 1580 510 0 1 {name=l49 lab=st3}
C {lab_pin.sym} 1580 480 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 480 0 0 {name=M11D l=0.5u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 450 0 1 {name=l51 lab=st3}
C {lab_pin.sym} 1800 480 0 0 {name=l52 lab=bp_tail}
C {lab_pin.sym} 1840 510 0 1 {name=l53 lab=stail}
C {lab_pin.sym} 1840 480 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=M12 l=3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l55 lab=stail}
C {lab_pin.sym} -20 700 0 0 {name=l56 lab=sense}
C {lab_pin.sym} 20 730 0 1 {name=l57 lab=sdiode}
C {lab_pin.sym} 20 700 0 1 {name=l58 lab=stail}
T {slow pair: its offset sets the output cm to 2 mV sigma} -60 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 700 0 0 {name=M13 l=3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 670 0 1 {name=l59 lab=stail}
C {lab_pin.sym} 240 700 0 0 {name=l60 lab=vrefcm}
C {lab_pin.sym} 280 730 0 1 {name=l61 lab=trim}
C {lab_pin.sym} 280 700 0 1 {name=l62 lab=stail}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 700 0 0 {name=M14 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 670 0 1 {name=l63 lab=sdiode}
C {lab_pin.sym} 500 700 0 0 {name=l64 lab=sdiode}
C {lab_pin.sym} 540 730 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 540 700 0 1 {name=l66 lab=vss}
T {slow mirror: long, so its mismatch adds little to the slow pair} 460 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 700 0 0 {name=M15 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 670 0 1 {name=l67 lab=trim}
C {lab_pin.sym} 760 700 0 0 {name=l68 lab=sdiode}
C {lab_pin.sym} 800 730 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 800 700 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 700 0 0 {name=M16 l=10u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 670 0 1 {name=l71 lab=cmc}
C {lab_pin.sym} 1020 700 0 0 {name=l72 lab=trim}
C {lab_pin.sym} 1060 730 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1060 700 0 1 {name=l74 lab=vss}
T {trim: two fingers of the slow mirror, steals about 2.8 uA from the cmc diode at balance; its gate sets the slow pole below the cm crossover} 980 750 0 0 0.2 0.2 {}
