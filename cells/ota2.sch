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
C {ipin.sym} -200 150 0 0 {name=p6 lab=ibias}
C {iopin.sym} -200 180 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 210 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {bias diode: 10 uA in from the bias block} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=bp_tail}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
T {10 uA into the tail diode} 200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M3 l=0.26u w=7.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=bp_tail}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=bp_tail}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vdd}
T {tail diode: 1/26 of the tail} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M4 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=bp_load}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
T {20 uA into the load diode} 720 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=M5 l=1u w=5.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=bp_load}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=bp_load}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vdd}
T {load diode: 1/11 of a second-stage source} 980 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M6 l=0.26u w=192u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=bp_tail}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vdd}
T {tail: 260 uA; 12 um fingers, as wider ones leave the model's range} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=M7 l=0.5u w=288u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l25 lab=tail}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 20 250 0 1 {name=l27 lab=xp}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=tail}
T {input: weak inversion, gm/Id 14 and 2.4 mS at 125 C; long channel for headroom} -60 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 220 0 0 {name=M8 l=0.5u w=288u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 240 220 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 280 250 0 1 {name=l31 lab=xn}
C {lab_pin.sym} 280 220 0 1 {name=l32 lab=tail}
T {input: matched to M7} 200 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=M9 l=1.5u w=28u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 1 {name=l33 lab=xp}
C {lab_pin.sym} 500 220 0 0 {name=l34 lab=cmc}
C {lab_pin.sym} 540 250 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 540 220 0 1 {name=l36 lab=vss}
T {load under cmfb: the whole first-stage current, 14x the cmc diode} 460 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 220 0 0 {name=M10 l=1.5u w=28u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 1 {name=l37 lab=xn}
C {lab_pin.sym} 760 220 0 0 {name=l38 lab=cmc}
C {lab_pin.sym} 800 250 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 800 220 0 1 {name=l40 lab=vss}
T {load under cmfb: matched to M9} 720 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 190 0 1 {name=l41 lab=xp}
C {lab_pin.sym} 1020 220 0 0 {name=l42 lab=ibias}
C {lab_pin.sym} 1060 250 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1060 220 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1320 190 0 1 {name=l45 lab=xn}
C {lab_pin.sym} 1280 220 0 0 {name=l46 lab=ibias}
C {lab_pin.sym} 1320 250 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1320 220 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M13 l=0.8u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l49 lab=outp}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=xp}
C {lab_pin.sym} 20 470 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l52 lab=vss}
T {second stage: gm 2 mS or more} -60 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 440 0 0 {name=M14 l=0.8u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 1 {name=l53 lab=outn}
C {lab_pin.sym} 240 440 0 0 {name=l54 lab=xn}
C {lab_pin.sym} 280 470 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 280 440 0 1 {name=l56 lab=vss}
T {second stage: matched to M13} 200 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 440 0 0 {name=M15 l=1u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 500 440 0 0 {name=l58 lab=bp_load}
C {lab_pin.sym} 540 470 0 1 {name=l59 lab=outp}
C {lab_pin.sym} 540 440 0 1 {name=l60 lab=vdd}
T {second-stage source: 220 uA, 11x the load diode; long and in strong inversion, so its noise stays under the driver's} 460 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 440 0 0 {name=M16 l=1u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 760 440 0 0 {name=l62 lab=bp_load}
C {lab_pin.sym} 800 470 0 1 {name=l63 lab=outn}
C {lab_pin.sym} 800 440 0 1 {name=l64 lab=vdd}
T {second-stage load: matched to M15} 720 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 440 0 0 {name=R1 w=1e-6 l=4.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 410 0 0 {name=l65 lab=xp}
C {lab_pin.sym} 1040 470 0 0 {name=l66 lab=zp}
T {nulling resistor: left-half-plane zero near the second-stage pole; 4.5 um trades settling at the slow corner against noise} 980 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 440 0 0 {name=R2 w=1e-6 l=4.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 410 0 0 {name=l67 lab=xn}
C {lab_pin.sym} 1300 470 0 0 {name=l68 lab=zn}
T {nulling resistor: matched to R1} 1240 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 660 0 0 {name=C1 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 630 0 0 {name=l69 lab=zp}
C {lab_pin.sym} 0 690 0 0 {name=l70 lab=outp}
T {miller cap: 4 pF, scaled with the pair for kT/C} -60 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 660 0 0 {name=C2 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 630 0 0 {name=l71 lab=zn}
C {lab_pin.sym} 260 690 0 0 {name=l72 lab=outn}
T {miller cap: matched to C1} 200 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=M17 l=1u w=1.36u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=lM17s lab=vdd}
C {lab_pin.sym} 1540 0 0 0 {name=lM17g lab=bp_load}
C {lab_pin.sym} 1580 30 0 0 {name=lM17d lab=xp}
T {bleed: 5 uA, long and quiet; lifts the first-stage outputs when the cmfb has cut the loads, so a start with both outputs high cannot hold} 1760 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 0 0 0 {name=lM17b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 0 0 0 {name=M18 l=1u w=1.36u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=lM18s lab=vdd}
C {lab_pin.sym} 1800 0 0 0 {name=lM18g lab=bp_load}
C {lab_pin.sym} 1840 30 0 0 {name=lM18d lab=xn}
C {lab_pin.sym} 1840 0 0 0 {name=lM18b lab=vdd}
