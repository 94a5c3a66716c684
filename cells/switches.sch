v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=sum_p}
C {iopin.sym} -200 30 0 0 {name=p2 lab=sum_n}
C {iopin.sym} -200 60 0 0 {name=p3 lab=hold_p}
C {iopin.sym} -200 90 0 0 {name=p4 lab=hold_n}
C {iopin.sym} -200 120 0 0 {name=p5 lab=outp}
C {iopin.sym} -200 150 0 0 {name=p6 lab=outn}
C {ipin.sym} -200 180 0 0 {name=p7 lab=reset}
C {ipin.sym} -200 210 0 0 {name=p8 lab=hold}
C {iopin.sym} -200 240 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=reset}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=fp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {rf switch: 5 kohm um at 0.32 VDD, slow, so 160 ohm, under 15% of the branch} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=R1 w=2e-6 l=7.44e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=fp}
C {lab_pin.sym} 260 30 0 0 {name=l6 lab=sum_n}
T {rf: beta in reset near 0.65} 200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M2 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l7 lab=outn}
C {lab_pin.sym} 500 0 0 0 {name=l8 lab=reset}
C {lab_pin.sym} 540 30 0 1 {name=l9 lab=fn}
C {lab_pin.sym} 540 0 0 1 {name=l10 lab=vss}
T {rf switch: matched to M1} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=R2 w=2e-6 l=7.44e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -30 0 0 {name=l11 lab=fn}
C {lab_pin.sym} 780 30 0 0 {name=l12 lab=sum_p}
T {rf: matched to R1} 720 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=R3 w=2e-6 l=14.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l13 lab=sum_p}
C {lab_pin.sym} 1040 30 0 0 {name=l14 lab=ip}
T {rin half: input pole above 3x the reset crossover} 980 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M3 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l15 lab=ip}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=reset}
C {lab_pin.sym} 1320 30 0 1 {name=l17 lab=in}
C {lab_pin.sym} 1320 0 0 1 {name=l18 lab=vss}
T {rin switch: 420 ohm at slow, 11% of the branch} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=R4 w=2e-6 l=14.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 190 0 0 {name=l19 lab=in}
C {lab_pin.sym} 0 250 0 0 {name=l20 lab=sum_n}
T {rin half: matched to R3} -60 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 220 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 1 {name=l21 lab=hold_p}
C {lab_pin.sym} 240 220 0 0 {name=l22 lab=hold}
C {lab_pin.sym} 280 250 0 1 {name=l23 lab=sum_p}
C {lab_pin.sym} 280 220 0 1 {name=l24 lab=vss}
T {s1: minimum length, 2 um for 3.6 kohm at the highest summing level; hold leakage about 2 nA at ff 125 C} 200 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 1 {name=l25 lab=hold_n}
C {lab_pin.sym} 500 220 0 0 {name=l26 lab=hold}
C {lab_pin.sym} 540 250 0 1 {name=l27 lab=sum_n}
C {lab_pin.sym} 540 220 0 1 {name=l28 lab=vss}
T {s1: matched to M4} 460 270 0 0 0.2 0.2 {}
