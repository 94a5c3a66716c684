v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -300 -620 0 0 {name=p1 lab=ip1}
C {opin.sym} -300 -580 0 0 {name=p2 lab=ic1}
C {opin.sym} -300 -540 0 0 {name=p3 lab=ip2}
C {opin.sym} -300 -500 0 0 {name=p4 lab=ic2}
C {iopin.sym} -300 -460 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -420 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MP1 l=4u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -570 0 0 {name=l2 lab=np}
C {lab_pin.sym} -20 -600 0 0 {name=l3 lab=np}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=MP2 l=4u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -630 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 420 -570 0 0 {name=l6 lab=ncas}
C {lab_pin.sym} 380 -600 0 0 {name=l7 lab=np}
C {lab_pin.sym} 420 -600 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MN3 l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l9 lab=ncas}
C {lab_pin.sym} 20 -270 0 0 {name=l10 lab=n1}
C {lab_pin.sym} -20 -300 0 0 {name=l11 lab=ncas}
C {lab_pin.sym} 20 -300 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MN4 l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l13 lab=np}
C {lab_pin.sym} 420 -270 0 0 {name=l14 lab=n2}
C {lab_pin.sym} 380 -300 0 0 {name=l15 lab=ncas}
C {lab_pin.sym} 420 -300 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l17 lab=n1}
C {lab_pin.sym} 20 30 0 0 {name=l18 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l19 lab=ng}
C {lab_pin.sym} 20 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2 l=1u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l21 lab=n2}
C {lab_pin.sym} 420 30 0 0 {name=l22 lab=nres}
C {lab_pin.sym} 380 0 0 0 {name=l23 lab=ng}
C {lab_pin.sym} 420 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=R1 w=1e-6 l=64e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l25 lab=nres}
C {lab_pin.sym} 400 330 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=MN5 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 820 -270 0 0 {name=l28 lab=ng}
C {lab_pin.sym} 780 -300 0 0 {name=l29 lab=ncas}
C {lab_pin.sym} 820 -300 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN6 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l31 lab=ng}
C {lab_pin.sym} 820 30 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l33 lab=ng}
C {lab_pin.sym} 820 0 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=MS1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1220 -570 0 0 {name=l36 lab=nst}
C {lab_pin.sym} 1180 -600 0 0 {name=l37 lab=nrel}
C {lab_pin.sym} 1220 -600 0 0 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -600 0 0 {name=MS4 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -630 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1620 -570 0 0 {name=l40 lab=nrel}
C {lab_pin.sym} 1580 -600 0 0 {name=l41 lab=np}
C {lab_pin.sym} 1620 -600 0 0 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=MS2 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l43 lab=nst}
C {lab_pin.sym} 1220 -270 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 1180 -300 0 0 {name=l45 lab=ng}
C {lab_pin.sym} 1220 -300 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -300 0 0 {name=MS5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l47 lab=nrel}
C {lab_pin.sym} 1620 -270 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 1580 -300 0 0 {name=l49 lab=nst}
C {lab_pin.sym} 1620 -300 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MS3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l51 lab=np}
C {lab_pin.sym} 1220 30 0 0 {name=l52 lab=ncas}
C {lab_pin.sym} 1180 0 0 0 {name=l53 lab=nst}
C {lab_pin.sym} 1220 0 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=CS1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1620 30 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l57 lab=nrel}
C {lab_pin.sym} 1620 0 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=CS2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 2020 30 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l61 lab=nst}
C {lab_pin.sym} 2020 0 0 0 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -600 0 0 {name=MP3 l=4u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -630 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 2420 -570 0 0 {name=l64 lab=pa}
C {lab_pin.sym} 2380 -600 0 0 {name=l65 lab=np}
C {lab_pin.sym} 2420 -600 0 0 {name=l66 lab=vdd}
C {sg13g2_pr/rppd.sym} 2400 -300 0 0 {name=R3 w=1e-6 l=120e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -330 0 0 {name=l67 lab=pa}
C {lab_pin.sym} 2400 -270 0 0 {name=l68 lab=pb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MN7 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l69 lab=pb}
C {lab_pin.sym} 2420 30 0 0 {name=l70 lab=pc}
C {lab_pin.sym} 2380 0 0 0 {name=l71 lab=pa}
C {lab_pin.sym} 2420 0 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MN8 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l73 lab=pc}
C {lab_pin.sym} 2420 330 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 2380 300 0 0 {name=l75 lab=pb}
C {lab_pin.sym} 2420 300 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MN9 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l77 lab=ip1}
C {lab_pin.sym} 2820 30 0 0 {name=l78 lab=po1}
C {lab_pin.sym} 2780 0 0 0 {name=l79 lab=pa}
C {lab_pin.sym} 2820 0 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=MN10 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 0 {name=l81 lab=po1}
C {lab_pin.sym} 2820 330 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 2780 300 0 0 {name=l83 lab=pb}
C {lab_pin.sym} 2820 300 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=MN11 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l85 lab=ip2}
C {lab_pin.sym} 3220 30 0 0 {name=l86 lab=po2}
C {lab_pin.sym} 3180 0 0 0 {name=l87 lab=pa}
C {lab_pin.sym} 3220 0 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 300 0 0 {name=MN12 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 270 0 0 {name=l89 lab=po2}
C {lab_pin.sym} 3220 330 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 3180 300 0 0 {name=l91 lab=pb}
C {lab_pin.sym} 3220 300 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -600 0 0 {name=MP4 l=4u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -630 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 3620 -570 0 0 {name=l94 lab=cb}
C {lab_pin.sym} 3580 -600 0 0 {name=l95 lab=np}
C {lab_pin.sym} 3620 -600 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -600 0 0 {name=MP5 l=4u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -630 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 4020 -570 0 0 {name=l98 lab=cc}
C {lab_pin.sym} 3980 -600 0 0 {name=l99 lab=cc}
C {lab_pin.sym} 4020 -600 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 0 0 0 {name=MN13 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 0 {name=l101 lab=cb}
C {lab_pin.sym} 3620 30 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 3580 0 0 0 {name=l103 lab=ca}
C {lab_pin.sym} 3620 0 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 0 0 0 {name=MN14 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 0 {name=l105 lab=cc}
C {lab_pin.sym} 4020 30 0 0 {name=l106 lab=ca}
C {lab_pin.sym} 3980 0 0 0 {name=l107 lab=cb}
C {lab_pin.sym} 4020 0 0 0 {name=l108 lab=vss}
C {sg13g2_pr/rppd.sym} 4000 300 0 0 {name=R2 w=0.5e-6 l=196.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4000 270 0 0 {name=l109 lab=ca}
C {lab_pin.sym} 4000 330 0 0 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -600 0 0 {name=MP6 l=4u w=14u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 -630 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 4420 -570 0 0 {name=l112 lab=ka}
C {lab_pin.sym} 4380 -600 0 0 {name=l113 lab=np}
C {lab_pin.sym} 4420 -600 0 0 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -600 0 0 {name=MP7 l=4u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -630 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 4820 -570 0 0 {name=l116 lab=ka}
C {lab_pin.sym} 4780 -600 0 0 {name=l117 lab=cc}
C {lab_pin.sym} 4820 -600 0 0 {name=l118 lab=vdd}
C {sg13g2_pr/rppd.sym} 4400 -300 0 0 {name=R4 w=1e-6 l=120e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4400 -330 0 0 {name=l119 lab=ka}
C {lab_pin.sym} 4400 -270 0 0 {name=l120 lab=kb}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 0 0 0 {name=MN15 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 -30 0 0 {name=l121 lab=kb}
C {lab_pin.sym} 4420 30 0 0 {name=l122 lab=kc}
C {lab_pin.sym} 4380 0 0 0 {name=l123 lab=ka}
C {lab_pin.sym} 4420 0 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 300 0 0 {name=MN16 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 270 0 0 {name=l125 lab=kc}
C {lab_pin.sym} 4420 330 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 4380 300 0 0 {name=l127 lab=kb}
C {lab_pin.sym} 4420 300 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 0 0 0 {name=MN17 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 0 {name=l129 lab=ic1}
C {lab_pin.sym} 4820 30 0 0 {name=l130 lab=ko1}
C {lab_pin.sym} 4780 0 0 0 {name=l131 lab=ka}
C {lab_pin.sym} 4820 0 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 300 0 0 {name=MN18 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 270 0 0 {name=l133 lab=ko1}
C {lab_pin.sym} 4820 330 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 4780 300 0 0 {name=l135 lab=kb}
C {lab_pin.sym} 4820 300 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 0 0 0 {name=MN19 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 -30 0 0 {name=l137 lab=ic2}
C {lab_pin.sym} 5220 30 0 0 {name=l138 lab=ko2}
C {lab_pin.sym} 5180 0 0 0 {name=l139 lab=ka}
C {lab_pin.sym} 5220 0 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 300 0 0 {name=MN20 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 270 0 0 {name=l141 lab=ko2}
C {lab_pin.sym} 5220 330 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 5180 300 0 0 {name=l143 lab=kb}
C {lab_pin.sym} 5220 300 0 0 {name=l144 lab=vss}
T {core mirror: 6 fingers of 2/4 um, the unit of every
pmos copy; long, so a copy moves under 1% with its
drain} 40 -555 0 0 0.2 0.2 {}
T {cascodes: 10/1 um fingers at the pair's 1:4, so the
drain of MN2 sits level with that of MN1} 40 -255 0 0 0.2 0.2 {}
T {core pair: 10/1 um fingers, 4 and 16 (K = 4), about
0.6 uA a finger, weak inversion} 40 45 0 0 0.2 0.2 {}
T {core resistor: 16.5 kohm, about 2.5 uA with 40.6 mV
across at tt} 440 345 0 0 0.2 0.2 {}
T {level shift: the gate of the pair sits one VGS of
this small device below ncas, so the pair keeps its
drains saturated at ff, 125 C, where its own VGS is
40 mV} 840 -255 0 0 0.2 0.2 {}
T {load of MN5: one finger of MN1} 840 45 0 0 0.2 0.2 {}
T {pull-up: about 0.25 uA, so MS2 wins once the core
passes a third of its current} 1240 -555 0 0 0.2 0.2 {}
T {release: one core finger; lifts nrel and turns MS1
off, so nothing flows after let-go} 1640 -555 0 0 0.2 0.2 {}
T {sense: one finger of MN1} 1240 -255 0 0 0.2 0.2 {}
T {holds nrel low while nst is high} 1640 -255 0 0 0.2 0.2 {}
T {kick: pulls np down and ncas up while nst is high} 1240 45 0 0 0.2 0.2 {}
T {power-up caps: CS1 outweighs the gate of MS1 and CS2
lifts nst with vdd, so a fast ramp starts the latch
armed} 1640 45 0 0 0.2 0.2 {}
T {12 core fingers: 5 uA into the ptat diode} 2440 -555 0 0 0.2 0.2 {}
T {cascoded diode: 4/2 um under 4/1 um; R3 (31 kohm)
sets about 0.15 V across MN8} 2440 -255 0 0 0.2 0.2 {}
T {ptat outputs: 4 fingers of each diode device, 20 uA,
within 1.5% from 0.4 to 0.8 V on the drain} 2840 45 0 0 0.2 0.2 {}
T {6 core fingers: 2.5 uA for MN13} 3640 -555 0 0 0.2 0.2 {}
T {ctat diode: 5 fingers of the core unit} 4040 -555 0 0 0.2 0.2 {}
T {ctat loop: MN14 holds the weak-inversion VGS of MN13
(0.21 V, falling 0.75 mV/K) across R2} 3640 45 0 0 0.2 0.2 {}
T {100 kohm, 2.1 uA at tt} 4040 345 0 0 0.2 0.2 {}
T {constant line: 7 core fingers of ptat current (2.9
uA) and a copy of the ctat diode (2.1 uA), so 42%
ctat. This VGS falls 0.36% of itself a kelvin,
against the 0.27% that a 56% share assumes, and 42%
centres the corners} 4440 -555 0 0 0.2 0.2 {}
T {cascoded diode: as MN7, MN8} 4440 -255 0 0 0.2 0.2 {}
T {constant outputs: as the ptat outputs} 4840 45 0 0 0.2 0.2 {}
