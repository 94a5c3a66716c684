v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 30 0 0 {name=p2 lab=inn}
C {iopin.sym} -200 60 0 0 {name=p3 lab=sum_p}
C {iopin.sym} -200 90 0 0 {name=p4 lab=sum_n}
C {iopin.sym} -200 120 0 0 {name=p5 lab=hold_p}
C {iopin.sym} -200 150 0 0 {name=p6 lab=hold_n}
C {ipin.sym} -200 180 0 0 {name=p7 lab=outp}
C {ipin.sym} -200 210 0 0 {name=p8 lab=outn}
C {iopin.sym} -200 240 0 0 {name=p9 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C21P1 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=sum_p}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=inp}
T {c21: 6 units} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C21P2 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=sum_p}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=inp}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C21P3 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=sum_p}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=inp}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C21P4 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=sum_p}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=inp}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C21P5 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=sum_p}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=inp}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C21P6 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l11 lab=sum_p}
C {lab_pin.sym} 1000 30 0 0 {name=l12 lab=inp}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C21N1 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 lab=sum_n}
C {lab_pin.sym} 1200 30 0 0 {name=l14 lab=inn}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=C21N2 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l15 lab=sum_n}
C {lab_pin.sym} 1400 30 0 0 {name=l16 lab=inn}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C21N3 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l17 lab=sum_n}
C {lab_pin.sym} 1600 30 0 0 {name=l18 lab=inn}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C21N4 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l19 lab=sum_n}
C {lab_pin.sym} 1800 30 0 0 {name=l20 lab=inn}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C21N5 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l21 lab=sum_n}
C {lab_pin.sym} 0 230 0 0 {name=l22 lab=inn}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=C21N6 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l23 lab=sum_n}
C {lab_pin.sym} 200 230 0 0 {name=l24 lab=inn}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=CI2P1 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l25 lab=hold_p}
C {lab_pin.sym} 400 230 0 0 {name=l26 lab=outn}
T {ci2: 9 units} 340 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=CI2P2 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l27 lab=hold_p}
C {lab_pin.sym} 600 230 0 0 {name=l28 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=CI2P3 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l29 lab=hold_p}
C {lab_pin.sym} 800 230 0 0 {name=l30 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=CI2P4 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l31 lab=hold_p}
C {lab_pin.sym} 1000 230 0 0 {name=l32 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=CI2P5 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l33 lab=hold_p}
C {lab_pin.sym} 1200 230 0 0 {name=l34 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1400 200 0 0 {name=CI2P6 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 0 {name=l35 lab=hold_p}
C {lab_pin.sym} 1400 230 0 0 {name=l36 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1600 200 0 0 {name=CI2P7 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 170 0 0 {name=l37 lab=hold_p}
C {lab_pin.sym} 1600 230 0 0 {name=l38 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1800 200 0 0 {name=CI2P8 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 170 0 0 {name=l39 lab=hold_p}
C {lab_pin.sym} 1800 230 0 0 {name=l40 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CI2P9 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l41 lab=hold_p}
C {lab_pin.sym} 0 430 0 0 {name=l42 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=CI2N1 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l43 lab=hold_n}
C {lab_pin.sym} 200 430 0 0 {name=l44 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=CI2N2 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l45 lab=hold_n}
C {lab_pin.sym} 400 430 0 0 {name=l46 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=CI2N3 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l47 lab=hold_n}
C {lab_pin.sym} 600 430 0 0 {name=l48 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 800 400 0 0 {name=CI2N4 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l49 lab=hold_n}
C {lab_pin.sym} 800 430 0 0 {name=l50 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1000 400 0 0 {name=CI2N5 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=l51 lab=hold_n}
C {lab_pin.sym} 1000 430 0 0 {name=l52 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=CI2N6 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l53 lab=hold_n}
C {lab_pin.sym} 1200 430 0 0 {name=l54 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1400 400 0 0 {name=CI2N7 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 370 0 0 {name=l55 lab=hold_n}
C {lab_pin.sym} 1400 430 0 0 {name=l56 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1600 400 0 0 {name=CI2N8 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 370 0 0 {name=l57 lab=hold_n}
C {lab_pin.sym} 1600 430 0 0 {name=l58 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1800 400 0 0 {name=CI2N9 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 370 0 0 {name=l59 lab=hold_n}
C {lab_pin.sym} 1800 430 0 0 {name=l60 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CQ2P1 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l61 lab=sum_p}
C {lab_pin.sym} 0 630 0 0 {name=l62 lab=outn}
T {cq2: 5 units, damping} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=CQ2P2 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l63 lab=sum_p}
C {lab_pin.sym} 200 630 0 0 {name=l64 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=CQ2P3 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l65 lab=sum_p}
C {lab_pin.sym} 400 630 0 0 {name=l66 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=CQ2P4 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l67 lab=sum_p}
C {lab_pin.sym} 600 630 0 0 {name=l68 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=CQ2P5 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l69 lab=sum_p}
C {lab_pin.sym} 800 630 0 0 {name=l70 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1000 600 0 0 {name=CQ2N1 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l71 lab=sum_n}
C {lab_pin.sym} 1000 630 0 0 {name=l72 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=CQ2N2 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l73 lab=sum_n}
C {lab_pin.sym} 1200 630 0 0 {name=l74 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1400 600 0 0 {name=CQ2N3 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 570 0 0 {name=l75 lab=sum_n}
C {lab_pin.sym} 1400 630 0 0 {name=l76 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1600 600 0 0 {name=CQ2N4 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l77 lab=sum_n}
C {lab_pin.sym} 1600 630 0 0 {name=l78 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1800 600 0 0 {name=CQ2N5 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=l79 lab=sum_n}
C {lab_pin.sym} 1800 630 0 0 {name=l80 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CD1 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 0 830 0 0 {name=l82 lab=vss}
T {dummy: array edge, both plates on vss} -60 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 800 0 0 {name=CD2 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 200 830 0 0 {name=l84 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 800 0 0 {name=CD3 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 770 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 400 830 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=CD4 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 600 830 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 800 0 0 {name=CD5 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 800 830 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 800 0 0 {name=CD6 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 770 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1000 830 0 0 {name=l92 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=CD7 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 1200 830 0 0 {name=l94 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 800 0 0 {name=CD8 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 770 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1400 830 0 0 {name=l96 lab=vss}
