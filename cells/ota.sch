v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 30 0 0 {name=p2 lab=inn}
C {opin.sym} -200 60 0 0 {name=p3 lab=outp}
C {opin.sym} -200 90 0 0 {name=p4 lab=outn}
C {ipin.sym} -200 120 0 0 {name=p5 lab=cmc}
C {iopin.sym} -200 150 0 0 {name=p6 lab=bp_tail}
C {iopin.sym} -200 180 0 0 {name=p7 lab=bp_load}
C {iopin.sym} -200 210 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 240 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M3 l=0.5u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l2 lab=bp_tail}
C {lab_pin.sym} 20 290 0 1 {name=l3 lab=bp_tail}
C {lab_pin.sym} 20 260 0 1 {name=l4 lab=vdd}
T {tail diode: two tail fingers on the 20 uA ptat line} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 260 0 0 {name=M6 l=0.5u w=312u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 240 260 0 0 {name=l6 lab=bp_tail}
C {lab_pin.sym} 280 290 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 280 260 0 1 {name=l8 lab=vdd}
T {tail: 26 fingers of 12/0.5, 260 uA at tt; low current density keeps its saturation voltage near 80 mV for the pair at slow} 200 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 260 0 0 {name=M7 l=0.5u w=288u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 500 260 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 540 290 0 1 {name=l11 lab=xp}
C {lab_pin.sym} 540 260 0 1 {name=l12 lab=tail}
T {input pair: weak inversion, gm/Id 13 to 25 over corners; long channel for headroom} 460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 260 0 0 {name=M8 l=0.5u w=288u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 230 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 760 260 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 800 290 0 1 {name=l15 lab=xn}
C {lab_pin.sym} 800 260 0 1 {name=l16 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=M9 l=1.5u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l17 lab=xp}
C {lab_pin.sym} 1020 260 0 0 {name=l18 lab=cmc}
C {lab_pin.sym} 1060 290 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1060 260 0 1 {name=l20 lab=vss}
T {loads under the cmfb: eight fingers of the cmc diode finger, so the slow path trims about 3 uA of its 20 at balance} 980 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 260 0 0 {name=M10 l=1.5u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 230 0 1 {name=l21 lab=xn}
C {lab_pin.sym} 1280 260 0 0 {name=l22 lab=cmc}
C {lab_pin.sym} 1320 290 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1320 260 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 260 0 0 {name=M17A l=0.5u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1540 260 0 0 {name=l26 lab=bp_tail}
C {lab_pin.sym} 1580 290 0 1 {name=l27 lab=bleedp}
C {lab_pin.sym} 1580 260 0 1 {name=l28 lab=vdd}
T {bleed: two tail fingers in series, about 5 uA; lifts the first-stage node once the cmfb has cut the loads in a start with both outputs high} 1500 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 260 0 0 {name=M17B l=0.5u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 230 0 1 {name=l29 lab=bleedp}
C {lab_pin.sym} 1800 260 0 0 {name=l30 lab=bp_tail}
C {lab_pin.sym} 1840 290 0 1 {name=l31 lab=xp}
C {lab_pin.sym} 1840 260 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=M18A l=0.5u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=l34 lab=bp_tail}
C {lab_pin.sym} 20 510 0 1 {name=l35 lab=bleedn}
C {lab_pin.sym} 20 480 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 480 0 0 {name=M18B l=0.5u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 450 0 1 {name=l37 lab=bleedn}
C {lab_pin.sym} 240 480 0 0 {name=l38 lab=bp_tail}
C {lab_pin.sym} 280 510 0 1 {name=l39 lab=xn}
C {lab_pin.sym} 280 480 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 480 0 0 {name=M5 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 450 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 500 480 0 0 {name=l42 lab=bp_load}
C {lab_pin.sym} 540 510 0 1 {name=l43 lab=bp_load}
C {lab_pin.sym} 540 480 0 1 {name=l44 lab=vdd}
T {second-stage diode: one finger on the 20 uA constant line} 460 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 480 0 0 {name=M15 l=1u w=55u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 450 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 760 480 0 0 {name=l46 lab=bp_load}
C {lab_pin.sym} 800 510 0 1 {name=l47 lab=outp}
C {lab_pin.sym} 800 480 0 1 {name=l48 lab=vdd}
T {second-stage sources: eleven diode fingers, 220 uA; narrow fingers keep gm/Id near 6, so their noise stays under the driver} 720 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 480 0 0 {name=M16 l=1u w=55u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 450 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1020 480 0 0 {name=l50 lab=bp_load}
C {lab_pin.sym} 1060 510 0 1 {name=l51 lab=outn}
C {lab_pin.sym} 1060 480 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 480 0 0 {name=M13 l=0.13u w=36u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 450 0 1 {name=l53 lab=outp}
C {lab_pin.sym} 1280 480 0 0 {name=l54 lab=xp}
C {lab_pin.sym} 1320 510 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1320 480 0 1 {name=l56 lab=vss}
T {second stage: minimum length, whose higher threshold holds the loads in saturation at ff, 1.08 V, 125 C and whose gain holds at the low end of the swing} 1240 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 480 0 0 {name=M14 l=0.13u w=36u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 450 0 1 {name=l57 lab=outn}
C {lab_pin.sym} 1540 480 0 0 {name=l58 lab=xn}
C {lab_pin.sym} 1580 510 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1580 480 0 1 {name=l60 lab=vss}
C {sg13g2_pr/rppd.sym} 1820 480 0 0 {name=R1 w=1e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 450 0 0 {name=l61 lab=xp}
C {lab_pin.sym} 1820 510 0 0 {name=l62 lab=zp}
T {nulling resistors: 780 ohm, a lead zero above the crossover; 3 um trades settling at slow against noise at fast} 1760 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=R2 w=1e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 670 0 0 {name=l63 lab=xn}
C {lab_pin.sym} 0 730 0 0 {name=l64 lab=zn}
C {sg13g2_pr/cap_cmim.sym} 260 700 0 0 {name=C1 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 670 0 0 {name=l65 lab=zp}
C {lab_pin.sym} 260 730 0 0 {name=l66 lab=outp}
T {miller caps: 4 pF, scaled with the pair for noise} 200 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 700 0 0 {name=C2 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 670 0 0 {name=l67 lab=zn}
C {lab_pin.sym} 520 730 0 0 {name=l68 lab=outn}
