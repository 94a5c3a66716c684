v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 30 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 60 0 0 {name=p3 lab=fbp}
C {ipin.sym} -200 90 0 0 {name=p4 lab=fbn}
C {iopin.sym} -200 120 0 0 {name=p5 lab=sum_p}
C {iopin.sym} -200 150 0 0 {name=p6 lab=sum_n}
C {iopin.sym} -200 180 0 0 {name=p7 lab=hold_p}
C {iopin.sym} -200 210 0 0 {name=p8 lab=hold_n}
C {ipin.sym} -200 240 0 0 {name=p9 lab=outp}
C {ipin.sym} -200 270 0 0 {name=p10 lab=outn}
C {ipin.sym} -200 300 0 0 {name=p11 lab=cinj}
C {iopin.sym} -200 330 0 0 {name=p12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C11P1 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=sum_p}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=inp}
T {c11: 4 units, dc gain C11/C12} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C11P2 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=sum_p}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=inp}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C11P3 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=sum_p}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=inp}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C11P4 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=sum_p}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=inp}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C11N1 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=sum_n}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=inn}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C11N2 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l11 lab=sum_n}
C {lab_pin.sym} 1000 30 0 0 {name=l12 lab=inn}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C11N3 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 lab=sum_n}
C {lab_pin.sym} 1200 30 0 0 {name=l14 lab=inn}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=C11N4 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l15 lab=sum_n}
C {lab_pin.sym} 1400 30 0 0 {name=l16 lab=inn}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C12P1 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l17 lab=sum_p}
C {lab_pin.sym} 1600 30 0 0 {name=l18 lab=fbp}
T {c12: 4 units, a1 = C12/CI1} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C12P2 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l19 lab=sum_p}
C {lab_pin.sym} 1800 30 0 0 {name=l20 lab=fbp}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C12P3 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l21 lab=sum_p}
C {lab_pin.sym} 0 230 0 0 {name=l22 lab=fbp}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=C12P4 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l23 lab=sum_p}
C {lab_pin.sym} 200 230 0 0 {name=l24 lab=fbp}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=C12N1 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l25 lab=sum_n}
C {lab_pin.sym} 400 230 0 0 {name=l26 lab=fbn}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=C12N2 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l27 lab=sum_n}
C {lab_pin.sym} 600 230 0 0 {name=l28 lab=fbn}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=C12N3 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l29 lab=sum_n}
C {lab_pin.sym} 800 230 0 0 {name=l30 lab=fbn}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=C12N4 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l31 lab=sum_n}
C {lab_pin.sym} 1000 230 0 0 {name=l32 lab=fbn}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=CI1P1 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l33 lab=hold_p}
C {lab_pin.sym} 1200 230 0 0 {name=l34 lab=outn}
T {ci1: 22 units} 1140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 200 0 0 {name=CI1P2 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 0 {name=l35 lab=hold_p}
C {lab_pin.sym} 1400 230 0 0 {name=l36 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1600 200 0 0 {name=CI1P3 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 170 0 0 {name=l37 lab=hold_p}
C {lab_pin.sym} 1600 230 0 0 {name=l38 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1800 200 0 0 {name=CI1P4 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 170 0 0 {name=l39 lab=hold_p}
C {lab_pin.sym} 1800 230 0 0 {name=l40 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CI1P5 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l41 lab=hold_p}
C {lab_pin.sym} 0 430 0 0 {name=l42 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=CI1P6 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l43 lab=hold_p}
C {lab_pin.sym} 200 430 0 0 {name=l44 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=CI1P7 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l45 lab=hold_p}
C {lab_pin.sym} 400 430 0 0 {name=l46 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=CI1P8 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l47 lab=hold_p}
C {lab_pin.sym} 600 430 0 0 {name=l48 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 800 400 0 0 {name=CI1P9 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l49 lab=hold_p}
C {lab_pin.sym} 800 430 0 0 {name=l50 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1000 400 0 0 {name=CI1P10 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=l51 lab=hold_p}
C {lab_pin.sym} 1000 430 0 0 {name=l52 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=CI1P11 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l53 lab=hold_p}
C {lab_pin.sym} 1200 430 0 0 {name=l54 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1400 400 0 0 {name=CI1P12 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 370 0 0 {name=l55 lab=hold_p}
C {lab_pin.sym} 1400 430 0 0 {name=l56 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1600 400 0 0 {name=CI1P13 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 370 0 0 {name=l57 lab=hold_p}
C {lab_pin.sym} 1600 430 0 0 {name=l58 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1800 400 0 0 {name=CI1P14 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 370 0 0 {name=l59 lab=hold_p}
C {lab_pin.sym} 1800 430 0 0 {name=l60 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CI1P15 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l61 lab=hold_p}
C {lab_pin.sym} 0 630 0 0 {name=l62 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=CI1P16 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l63 lab=hold_p}
C {lab_pin.sym} 200 630 0 0 {name=l64 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=CI1P17 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l65 lab=hold_p}
C {lab_pin.sym} 400 630 0 0 {name=l66 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=CI1P18 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l67 lab=hold_p}
C {lab_pin.sym} 600 630 0 0 {name=l68 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=CI1P19 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l69 lab=hold_p}
C {lab_pin.sym} 800 630 0 0 {name=l70 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1000 600 0 0 {name=CI1P20 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l71 lab=hold_p}
C {lab_pin.sym} 1000 630 0 0 {name=l72 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=CI1P21 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l73 lab=hold_p}
C {lab_pin.sym} 1200 630 0 0 {name=l74 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1400 600 0 0 {name=CI1P22 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 570 0 0 {name=l75 lab=hold_p}
C {lab_pin.sym} 1400 630 0 0 {name=l76 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1600 600 0 0 {name=CI1N1 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l77 lab=hold_n}
C {lab_pin.sym} 1600 630 0 0 {name=l78 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1800 600 0 0 {name=CI1N2 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=l79 lab=hold_n}
C {lab_pin.sym} 1800 630 0 0 {name=l80 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CI1N3 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l81 lab=hold_n}
C {lab_pin.sym} 0 830 0 0 {name=l82 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 200 800 0 0 {name=CI1N4 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=l83 lab=hold_n}
C {lab_pin.sym} 200 830 0 0 {name=l84 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 400 800 0 0 {name=CI1N5 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 770 0 0 {name=l85 lab=hold_n}
C {lab_pin.sym} 400 830 0 0 {name=l86 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=CI1N6 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=l87 lab=hold_n}
C {lab_pin.sym} 600 830 0 0 {name=l88 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 800 800 0 0 {name=CI1N7 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l89 lab=hold_n}
C {lab_pin.sym} 800 830 0 0 {name=l90 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1000 800 0 0 {name=CI1N8 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 770 0 0 {name=l91 lab=hold_n}
C {lab_pin.sym} 1000 830 0 0 {name=l92 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=CI1N9 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=l93 lab=hold_n}
C {lab_pin.sym} 1200 830 0 0 {name=l94 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1400 800 0 0 {name=CI1N10 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 770 0 0 {name=l95 lab=hold_n}
C {lab_pin.sym} 1400 830 0 0 {name=l96 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1600 800 0 0 {name=CI1N11 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 770 0 0 {name=l97 lab=hold_n}
C {lab_pin.sym} 1600 830 0 0 {name=l98 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1800 800 0 0 {name=CI1N12 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 770 0 0 {name=l99 lab=hold_n}
C {lab_pin.sym} 1800 830 0 0 {name=l100 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=CI1N13 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l101 lab=hold_n}
C {lab_pin.sym} 0 1030 0 0 {name=l102 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 200 1000 0 0 {name=CI1N14 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 970 0 0 {name=l103 lab=hold_n}
C {lab_pin.sym} 200 1030 0 0 {name=l104 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 400 1000 0 0 {name=CI1N15 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 970 0 0 {name=l105 lab=hold_n}
C {lab_pin.sym} 400 1030 0 0 {name=l106 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 600 1000 0 0 {name=CI1N16 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=l107 lab=hold_n}
C {lab_pin.sym} 600 1030 0 0 {name=l108 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 800 1000 0 0 {name=CI1N17 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l109 lab=hold_n}
C {lab_pin.sym} 800 1030 0 0 {name=l110 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1000 1000 0 0 {name=CI1N18 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 970 0 0 {name=l111 lab=hold_n}
C {lab_pin.sym} 1000 1030 0 0 {name=l112 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1200 1000 0 0 {name=CI1N19 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=l113 lab=hold_n}
C {lab_pin.sym} 1200 1030 0 0 {name=l114 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1400 1000 0 0 {name=CI1N20 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 970 0 0 {name=l115 lab=hold_n}
C {lab_pin.sym} 1400 1030 0 0 {name=l116 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1600 1000 0 0 {name=CI1N21 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 970 0 0 {name=l117 lab=hold_n}
C {lab_pin.sym} 1600 1030 0 0 {name=l118 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1800 1000 0 0 {name=CI1N22 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 970 0 0 {name=l119 lab=hold_n}
C {lab_pin.sym} 1800 1030 0 0 {name=l120 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CJP1 model=cap_cmim w=13.53e-6 l=13.53e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l121 lab=sum_p}
C {lab_pin.sym} 0 1230 0 0 {name=l122 lab=cinj}
T {cinj1: 2.2 units cancel the phi1 cm step, two 1.1-unit squares fill the array centre} -60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1200 0 0 {name=CJP2 model=cap_cmim w=13.53e-6 l=13.53e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1170 0 0 {name=l123 lab=sum_p}
C {lab_pin.sym} 200 1230 0 0 {name=l124 lab=cinj}
C {sg13g2_pr/cap_cmim.sym} 400 1200 0 0 {name=CJN1 model=cap_cmim w=13.53e-6 l=13.53e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=l125 lab=sum_n}
C {lab_pin.sym} 400 1230 0 0 {name=l126 lab=cinj}
C {sg13g2_pr/cap_cmim.sym} 600 1200 0 0 {name=CJN2 model=cap_cmim w=13.53e-6 l=13.53e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l127 lab=sum_n}
C {lab_pin.sym} 600 1230 0 0 {name=l128 lab=cinj}
C {sg13g2_pr/cap_cmim.sym} 800 1200 0 0 {name=CD1 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 800 1230 0 0 {name=l130 lab=vss}
T {dummy: ring of 36 around the array, both plates on vss} 740 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1200 0 0 {name=CD2 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1000 1230 0 0 {name=l132 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=CD3 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 1200 1230 0 0 {name=l134 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 1200 0 0 {name=CD4 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1170 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1400 1230 0 0 {name=l136 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 1200 0 0 {name=CD5 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 1600 1230 0 0 {name=l138 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 1200 0 0 {name=CD6 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1800 1230 0 0 {name=l140 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=CD7 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 0 1430 0 0 {name=l142 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 1400 0 0 {name=CD8 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1370 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 200 1430 0 0 {name=l144 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 1400 0 0 {name=CD9 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1370 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 400 1430 0 0 {name=l146 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 1400 0 0 {name=CD10 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1370 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 600 1430 0 0 {name=l148 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 1400 0 0 {name=CD11 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1370 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 800 1430 0 0 {name=l150 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 1400 0 0 {name=CD12 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1370 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1000 1430 0 0 {name=l152 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1400 0 0 {name=CD13 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1370 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 1200 1430 0 0 {name=l154 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 1400 0 0 {name=CD14 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1370 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 1400 1430 0 0 {name=l156 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 1400 0 0 {name=CD15 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1370 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 1600 1430 0 0 {name=l158 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 1400 0 0 {name=CD16 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1370 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1800 1430 0 0 {name=l160 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=CD17 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 0 1630 0 0 {name=l162 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 1600 0 0 {name=CD18 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1570 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 200 1630 0 0 {name=l164 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 1600 0 0 {name=CD19 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1570 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 400 1630 0 0 {name=l166 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 1600 0 0 {name=CD20 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1570 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 600 1630 0 0 {name=l168 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 1600 0 0 {name=CD21 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1570 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 800 1630 0 0 {name=l170 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 1600 0 0 {name=CD22 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1570 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 1000 1630 0 0 {name=l172 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1600 0 0 {name=CD23 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 1200 1630 0 0 {name=l174 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 1600 0 0 {name=CD24 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1570 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 1400 1630 0 0 {name=l176 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 1600 0 0 {name=CD25 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1570 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 1600 1630 0 0 {name=l178 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 1600 0 0 {name=CD26 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1570 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 1800 1630 0 0 {name=l180 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=CD27 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 0 1830 0 0 {name=l182 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 1800 0 0 {name=CD28 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1770 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 200 1830 0 0 {name=l184 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 1800 0 0 {name=CD29 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1770 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 400 1830 0 0 {name=l186 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 1800 0 0 {name=CD30 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1770 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 600 1830 0 0 {name=l188 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 1800 0 0 {name=CD31 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1770 0 0 {name=l189 lab=vss}
C {lab_pin.sym} 800 1830 0 0 {name=l190 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 1800 0 0 {name=CD32 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1770 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 1000 1830 0 0 {name=l192 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1800 0 0 {name=CD33 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 1200 1830 0 0 {name=l194 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 1800 0 0 {name=CD34 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1770 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 1400 1830 0 0 {name=l196 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 1800 0 0 {name=CD35 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1770 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 1600 1830 0 0 {name=l198 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 1800 0 0 {name=CD36 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1770 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 1800 1830 0 0 {name=l200 lab=vss}
