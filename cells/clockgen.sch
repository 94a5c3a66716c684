v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=clk}
C {opin.sym} -300 40 0 0 {name=p2 lab=phi1}
C {opin.sym} -300 80 0 0 {name=p3 lab=phi1e}
C {opin.sym} -300 120 0 0 {name=p4 lab=phi2}
C {opin.sym} -300 160 0 0 {name=p5 lab=phi2e}
C {opin.sym} -300 200 0 0 {name=p6 lab=cinj}
C {opin.sym} -300 240 0 0 {name=p7 lab=sample}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 320 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 280 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 250 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 60 280 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 100 310 0 0 {name=l3 lab=clk_b}
C {lab_pin.sym} 100 280 0 0 {name=l4 lab=vdd}
T {input buffer: one small gate on clk} 150 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 400 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 370 0 0 {name=l5 lab=clk_b}
C {lab_pin.sym} 60 400 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 100 430 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 100 400 0 0 {name=l8 lab=vss}
T {N half of P for equal edges} 150 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 280 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 250 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1160 280 0 0 {name=l10 lab=clk_b}
C {lab_pin.sym} 1200 310 0 0 {name=l11 lab=clk_buf}
C {lab_pin.sym} 1200 280 0 0 {name=l12 lab=vdd}
T {input buffer: two NOR input loads} 1250 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 400 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l13 lab=clk_buf}
C {lab_pin.sym} 1160 400 0 0 {name=l14 lab=clk_b}
C {lab_pin.sym} 1200 430 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1200 400 0 0 {name=l16 lab=vss}
T {N half of P for equal edges} 1250 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 160 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 130 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 2260 160 0 0 {name=l18 lab=clk_b}
C {lab_pin.sym} 2300 190 0 0 {name=l19 lab=nor1_stack}
C {lab_pin.sym} 2300 160 0 0 {name=l20 lab=vdd}
T {non-overlap NOR: series P at 4x N} 2350 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 280 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 250 0 0 {name=l21 lab=nor1_stack}
C {lab_pin.sym} 2260 280 0 0 {name=l22 lab=phi2}
C {lab_pin.sym} 2300 310 0 0 {name=l23 lab=nor1}
C {lab_pin.sym} 2300 280 0 0 {name=l24 lab=vdd}
T {non-overlap NOR: series P at 4x N} 2350 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 400 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 370 0 0 {name=l25 lab=nor1}
C {lab_pin.sym} 2260 400 0 0 {name=l26 lab=clk_b}
C {lab_pin.sym} 2300 430 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 2300 400 0 0 {name=l28 lab=vss}
T {non-overlap NOR: minimum pull-down} 2350 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 400 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2800 370 0 0 {name=l29 lab=nor1}
C {lab_pin.sym} 2760 400 0 0 {name=l30 lab=phi2}
C {lab_pin.sym} 2800 430 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2800 400 0 0 {name=l32 lab=vss}
T {non-overlap NOR: minimum pull-down} 2850 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 280 0 0 {name=M9 l=0.85u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3400 250 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 3360 280 0 0 {name=l34 lab=nor1}
C {lab_pin.sym} 3400 310 0 0 {name=l35 lab=gap1_1}
C {lab_pin.sym} 3400 280 0 0 {name=l36 lab=vdd}
T {gap delay: L 0.85 um gives about 0.35 ns a stage} 3450 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 400 0 0 {name=M10 l=0.85u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3400 370 0 0 {name=l37 lab=gap1_1}
C {lab_pin.sym} 3360 400 0 0 {name=l38 lab=nor1}
C {lab_pin.sym} 3400 430 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 3400 400 0 0 {name=l40 lab=vss}
T {N half of P for equal edges} 3450 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 280 0 0 {name=M11 l=0.85u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4500 250 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 4460 280 0 0 {name=l42 lab=gap1_1}
C {lab_pin.sym} 4500 310 0 0 {name=l43 lab=gap1_2}
C {lab_pin.sym} 4500 280 0 0 {name=l44 lab=vdd}
T {gap delay: L 0.85 um gives about 0.35 ns a stage} 4550 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 400 0 0 {name=M12 l=0.85u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 370 0 0 {name=l45 lab=gap1_2}
C {lab_pin.sym} 4460 400 0 0 {name=l46 lab=gap1_1}
C {lab_pin.sym} 4500 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 4500 400 0 0 {name=l48 lab=vss}
T {N half of P for equal edges} 4550 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 720 0 0 {name=M13 l=0.85u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 690 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 60 720 0 0 {name=l50 lab=gap1_2}
C {lab_pin.sym} 100 750 0 0 {name=l51 lab=gap1_3}
C {lab_pin.sym} 100 720 0 0 {name=l52 lab=vdd}
T {gap delay: L 0.85 um gives about 0.35 ns a stage} 150 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 840 0 0 {name=M14 l=0.85u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 810 0 0 {name=l53 lab=gap1_3}
C {lab_pin.sym} 60 840 0 0 {name=l54 lab=gap1_2}
C {lab_pin.sym} 100 870 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 100 840 0 0 {name=l56 lab=vss}
T {N half of P for equal edges} 150 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 720 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 690 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1160 720 0 0 {name=l58 lab=gap1_3}
C {lab_pin.sym} 1200 750 0 0 {name=l59 lab=phase1}
C {lab_pin.sym} 1200 720 0 0 {name=l60 lab=vdd}
T {phase node: drives two predrivers and a delay} 1250 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 840 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 810 0 0 {name=l61 lab=phase1}
C {lab_pin.sym} 1160 840 0 0 {name=l62 lab=gap1_3}
C {lab_pin.sym} 1200 870 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1200 840 0 0 {name=l64 lab=vss}
T {N half of P for equal edges} 1250 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 720 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 690 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 2260 720 0 0 {name=l66 lab=phase1}
C {lab_pin.sym} 2300 750 0 0 {name=l67 lab=phi1e_b}
C {lab_pin.sym} 2300 720 0 0 {name=l68 lab=vdd}
T {early predriver: fanout 4} 2350 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 840 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 810 0 0 {name=l69 lab=phi1e_b}
C {lab_pin.sym} 2260 840 0 0 {name=l70 lab=phase1}
C {lab_pin.sym} 2300 870 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2300 840 0 0 {name=l72 lab=vss}
T {N half of P for equal edges} 2350 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 720 0 0 {name=M19 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3400 690 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 3360 720 0 0 {name=l74 lab=phi1e_b}
C {lab_pin.sym} 3400 750 0 0 {name=l75 lab=phi1e}
C {lab_pin.sym} 3400 720 0 0 {name=l76 lab=vdd}
T {early driver: 250 fF within 0.5 ns at ss} 3450 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 840 0 0 {name=M20 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3400 810 0 0 {name=l77 lab=phi1e}
C {lab_pin.sym} 3360 840 0 0 {name=l78 lab=phi1e_b}
C {lab_pin.sym} 3400 870 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 3400 840 0 0 {name=l80 lab=vss}
T {N half of P for equal edges} 3450 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 720 0 0 {name=M21 l=1.05u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4500 690 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 4460 720 0 0 {name=l82 lab=phase1}
C {lab_pin.sym} 4500 750 0 0 {name=l83 lab=late1_1}
C {lab_pin.sym} 4500 720 0 0 {name=l84 lab=vdd}
T {early delay: L 1.05 um gives about 0.5 ns a stage} 4550 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 840 0 0 {name=M22 l=1.05u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 810 0 0 {name=l85 lab=late1_1}
C {lab_pin.sym} 4460 840 0 0 {name=l86 lab=phase1}
C {lab_pin.sym} 4500 870 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 4500 840 0 0 {name=l88 lab=vss}
T {N half of P for equal edges} 4550 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 1160 0 0 {name=M23 l=1.05u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 1130 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 60 1160 0 0 {name=l90 lab=late1_1}
C {lab_pin.sym} 100 1190 0 0 {name=l91 lab=late1_2}
C {lab_pin.sym} 100 1160 0 0 {name=l92 lab=vdd}
T {early delay: L 1.05 um gives about 0.5 ns a stage} 150 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 1280 0 0 {name=M24 l=1.05u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 1250 0 0 {name=l93 lab=late1_2}
C {lab_pin.sym} 60 1280 0 0 {name=l94 lab=late1_1}
C {lab_pin.sym} 100 1310 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 100 1280 0 0 {name=l96 lab=vss}
T {N half of P for equal edges} 150 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 1040 0 0 {name=M25 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 1010 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1160 1040 0 0 {name=l98 lab=phase1}
C {lab_pin.sym} 1200 1070 0 0 {name=l99 lab=phi1_b_stack}
C {lab_pin.sym} 1200 1040 0 0 {name=l100 lab=vdd}
T {main OR: series P at 4x N} 1250 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 1160 0 0 {name=M26 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 1130 0 0 {name=l101 lab=phi1_b_stack}
C {lab_pin.sym} 1160 1160 0 0 {name=l102 lab=late1_2}
C {lab_pin.sym} 1200 1190 0 0 {name=l103 lab=phi1_b}
C {lab_pin.sym} 1200 1160 0 0 {name=l104 lab=vdd}
T {main OR: series P at 4x N} 1250 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1280 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 1250 0 0 {name=l105 lab=phi1_b}
C {lab_pin.sym} 1160 1280 0 0 {name=l106 lab=phase1}
C {lab_pin.sym} 1200 1310 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1200 1280 0 0 {name=l108 lab=vss}
T {main OR: rise matched to the early predriver} 1250 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1280 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1250 0 0 {name=l109 lab=phi1_b}
C {lab_pin.sym} 1660 1280 0 0 {name=l110 lab=late1_2}
C {lab_pin.sym} 1700 1310 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1700 1280 0 0 {name=l112 lab=vss}
T {main OR: rise matched to the early predriver} 1750 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 1160 0 0 {name=M29 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 1130 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 2260 1160 0 0 {name=l114 lab=phi1_b}
C {lab_pin.sym} 2300 1190 0 0 {name=l115 lab=phi1}
C {lab_pin.sym} 2300 1160 0 0 {name=l116 lab=vdd}
T {main driver: 150 fF within 0.5 ns at ss} 2350 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 1280 0 0 {name=M30 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 1250 0 0 {name=l117 lab=phi1}
C {lab_pin.sym} 2260 1280 0 0 {name=l118 lab=phi1_b}
C {lab_pin.sym} 2300 1310 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2300 1280 0 0 {name=l120 lab=vss}
T {N half of P for equal edges} 2350 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 1040 0 0 {name=M31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3400 1010 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 3360 1040 0 0 {name=l122 lab=clk_buf}
C {lab_pin.sym} 3400 1070 0 0 {name=l123 lab=nor2_stack}
C {lab_pin.sym} 3400 1040 0 0 {name=l124 lab=vdd}
T {non-overlap NOR: series P at 4x N} 3450 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 1160 0 0 {name=M32 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3400 1130 0 0 {name=l125 lab=nor2_stack}
C {lab_pin.sym} 3360 1160 0 0 {name=l126 lab=phi1}
C {lab_pin.sym} 3400 1190 0 0 {name=l127 lab=nor2}
C {lab_pin.sym} 3400 1160 0 0 {name=l128 lab=vdd}
T {non-overlap NOR: series P at 4x N} 3450 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 1280 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3400 1250 0 0 {name=l129 lab=nor2}
C {lab_pin.sym} 3360 1280 0 0 {name=l130 lab=clk_buf}
C {lab_pin.sym} 3400 1310 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 3400 1280 0 0 {name=l132 lab=vss}
T {non-overlap NOR: minimum pull-down} 3450 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3880 1280 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3900 1250 0 0 {name=l133 lab=nor2}
C {lab_pin.sym} 3860 1280 0 0 {name=l134 lab=phi1}
C {lab_pin.sym} 3900 1310 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 3900 1280 0 0 {name=l136 lab=vss}
T {non-overlap NOR: minimum pull-down} 3950 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 1160 0 0 {name=M35 l=0.85u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4500 1130 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 4460 1160 0 0 {name=l138 lab=nor2}
C {lab_pin.sym} 4500 1190 0 0 {name=l139 lab=gap2_1}
C {lab_pin.sym} 4500 1160 0 0 {name=l140 lab=vdd}
T {gap delay: L 0.85 um gives about 0.35 ns a stage} 4550 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 1280 0 0 {name=M36 l=0.85u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 1250 0 0 {name=l141 lab=gap2_1}
C {lab_pin.sym} 4460 1280 0 0 {name=l142 lab=nor2}
C {lab_pin.sym} 4500 1310 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 4500 1280 0 0 {name=l144 lab=vss}
T {N half of P for equal edges} 4550 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 1600 0 0 {name=M37 l=0.85u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 1570 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 60 1600 0 0 {name=l146 lab=gap2_1}
C {lab_pin.sym} 100 1630 0 0 {name=l147 lab=gap2_2}
C {lab_pin.sym} 100 1600 0 0 {name=l148 lab=vdd}
T {gap delay: L 0.85 um gives about 0.35 ns a stage} 150 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 1720 0 0 {name=M38 l=0.85u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 1690 0 0 {name=l149 lab=gap2_2}
C {lab_pin.sym} 60 1720 0 0 {name=l150 lab=gap2_1}
C {lab_pin.sym} 100 1750 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 100 1720 0 0 {name=l152 lab=vss}
T {N half of P for equal edges} 150 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 1600 0 0 {name=M39 l=0.85u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 1160 1600 0 0 {name=l154 lab=gap2_2}
C {lab_pin.sym} 1200 1630 0 0 {name=l155 lab=gap2_3}
C {lab_pin.sym} 1200 1600 0 0 {name=l156 lab=vdd}
T {gap delay: L 0.85 um gives about 0.35 ns a stage} 1250 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1720 0 0 {name=M40 l=0.85u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 1690 0 0 {name=l157 lab=gap2_3}
C {lab_pin.sym} 1160 1720 0 0 {name=l158 lab=gap2_2}
C {lab_pin.sym} 1200 1750 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1200 1720 0 0 {name=l160 lab=vss}
T {N half of P for equal edges} 1250 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 1600 0 0 {name=M41 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 1570 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 2260 1600 0 0 {name=l162 lab=gap2_3}
C {lab_pin.sym} 2300 1630 0 0 {name=l163 lab=phase2}
C {lab_pin.sym} 2300 1600 0 0 {name=l164 lab=vdd}
T {phase node: drives two predrivers and a delay} 2350 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 1720 0 0 {name=M42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 1690 0 0 {name=l165 lab=phase2}
C {lab_pin.sym} 2260 1720 0 0 {name=l166 lab=gap2_3}
C {lab_pin.sym} 2300 1750 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 2300 1720 0 0 {name=l168 lab=vss}
T {N half of P for equal edges} 2350 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 1600 0 0 {name=M43 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3400 1570 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 3360 1600 0 0 {name=l170 lab=phase2}
C {lab_pin.sym} 3400 1630 0 0 {name=l171 lab=phi2e_b}
C {lab_pin.sym} 3400 1600 0 0 {name=l172 lab=vdd}
T {early predriver: fanout 4} 3450 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 1720 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3400 1690 0 0 {name=l173 lab=phi2e_b}
C {lab_pin.sym} 3360 1720 0 0 {name=l174 lab=phase2}
C {lab_pin.sym} 3400 1750 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 3400 1720 0 0 {name=l176 lab=vss}
T {N half of P for equal edges} 3450 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 1600 0 0 {name=M45 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4500 1570 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 4460 1600 0 0 {name=l178 lab=phi2e_b}
C {lab_pin.sym} 4500 1630 0 0 {name=l179 lab=phi2e}
C {lab_pin.sym} 4500 1600 0 0 {name=l180 lab=vdd}
T {early driver: 250 fF within 0.5 ns at ss} 4550 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 1720 0 0 {name=M46 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 1690 0 0 {name=l181 lab=phi2e}
C {lab_pin.sym} 4460 1720 0 0 {name=l182 lab=phi2e_b}
C {lab_pin.sym} 4500 1750 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 4500 1720 0 0 {name=l184 lab=vss}
T {N half of P for equal edges} 4550 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 2040 0 0 {name=M47 l=1.05u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 2010 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 60 2040 0 0 {name=l186 lab=phase2}
C {lab_pin.sym} 100 2070 0 0 {name=l187 lab=late2_1}
C {lab_pin.sym} 100 2040 0 0 {name=l188 lab=vdd}
T {early delay: L 1.05 um gives about 0.5 ns a stage} 150 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 2160 0 0 {name=M48 l=1.05u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 2130 0 0 {name=l189 lab=late2_1}
C {lab_pin.sym} 60 2160 0 0 {name=l190 lab=phase2}
C {lab_pin.sym} 100 2190 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 100 2160 0 0 {name=l192 lab=vss}
T {N half of P for equal edges} 150 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 2040 0 0 {name=M49 l=1.05u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 2010 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 1160 2040 0 0 {name=l194 lab=late2_1}
C {lab_pin.sym} 1200 2070 0 0 {name=l195 lab=late2_2}
C {lab_pin.sym} 1200 2040 0 0 {name=l196 lab=vdd}
T {early delay: L 1.05 um gives about 0.5 ns a stage} 1250 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 2160 0 0 {name=M50 l=1.05u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 2130 0 0 {name=l197 lab=late2_2}
C {lab_pin.sym} 1160 2160 0 0 {name=l198 lab=late2_1}
C {lab_pin.sym} 1200 2190 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 1200 2160 0 0 {name=l200 lab=vss}
T {N half of P for equal edges} 1250 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 1920 0 0 {name=M51 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 1890 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 2260 1920 0 0 {name=l202 lab=phase2}
C {lab_pin.sym} 2300 1950 0 0 {name=l203 lab=phi2_b_stack}
C {lab_pin.sym} 2300 1920 0 0 {name=l204 lab=vdd}
T {main OR: series P at 4x N} 2350 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 2040 0 0 {name=M52 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 2010 0 0 {name=l205 lab=phi2_b_stack}
C {lab_pin.sym} 2260 2040 0 0 {name=l206 lab=late2_2}
C {lab_pin.sym} 2300 2070 0 0 {name=l207 lab=phi2_b}
C {lab_pin.sym} 2300 2040 0 0 {name=l208 lab=vdd}
T {main OR: series P at 4x N} 2350 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 2160 0 0 {name=M53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 2130 0 0 {name=l209 lab=phi2_b}
C {lab_pin.sym} 2260 2160 0 0 {name=l210 lab=phase2}
C {lab_pin.sym} 2300 2190 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 2300 2160 0 0 {name=l212 lab=vss}
T {main OR: rise matched to the early predriver} 2350 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 2160 0 0 {name=M54 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2800 2130 0 0 {name=l213 lab=phi2_b}
C {lab_pin.sym} 2760 2160 0 0 {name=l214 lab=late2_2}
C {lab_pin.sym} 2800 2190 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 2800 2160 0 0 {name=l216 lab=vss}
T {main OR: rise matched to the early predriver} 2850 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 2040 0 0 {name=M55 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3400 2010 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 3360 2040 0 0 {name=l218 lab=phi2_b}
C {lab_pin.sym} 3400 2070 0 0 {name=l219 lab=phi2}
C {lab_pin.sym} 3400 2040 0 0 {name=l220 lab=vdd}
T {main driver: 150 fF within 0.5 ns at ss} 3450 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 2160 0 0 {name=M56 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3400 2130 0 0 {name=l221 lab=phi2}
C {lab_pin.sym} 3360 2160 0 0 {name=l222 lab=phi2_b}
C {lab_pin.sym} 3400 2190 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 3400 2160 0 0 {name=l224 lab=vss}
T {N half of P for equal edges} 3450 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 2040 0 0 {name=M57 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4500 2010 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 4460 2040 0 0 {name=l226 lab=phase2}
C {lab_pin.sym} 4500 2070 0 0 {name=l227 lab=sample_b}
C {lab_pin.sym} 4500 2040 0 0 {name=l228 lab=vdd}
T {strobe NAND: fanout 4 on the driver} 4550 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4980 2040 0 0 {name=M79 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5000 2010 0 0 {name=l313 lab=vdd}
C {lab_pin.sym} 4960 2040 0 0 {name=l314 lab=sample_enable}
C {lab_pin.sym} 5000 2070 0 0 {name=l315 lab=sample_b}
C {lab_pin.sym} 5000 2040 0 0 {name=l316 lab=vdd}
T {strobe NAND: ends sample early, size as M57} 5050 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 2160 0 0 {name=M58 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 2130 0 0 {name=l229 lab=sample_b}
C {lab_pin.sym} 4460 2160 0 0 {name=l230 lab=phase2}
C {lab_pin.sym} 4500 2190 0 0 {name=l231 lab=sample_b_stack}
C {lab_pin.sym} 4500 2160 0 0 {name=l232 lab=vss}
T {strobe NAND: series N at P width} 4550 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 2280 0 0 {name=M80 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 2250 0 0 {name=l317 lab=sample_b_stack}
C {lab_pin.sym} 4460 2280 0 0 {name=l318 lab=sample_enable}
C {lab_pin.sym} 4500 2310 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 4500 2280 0 0 {name=l320 lab=vss}
T {strobe NAND: series N at P width} 4550 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 2480 0 0 {name=M59 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 2450 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 60 2480 0 0 {name=l234 lab=sample_b}
C {lab_pin.sym} 100 2510 0 0 {name=l235 lab=sample}
C {lab_pin.sym} 100 2480 0 0 {name=l236 lab=vdd}
T {strobe driver: 150 fF within 0.5 ns at ss} 150 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 2600 0 0 {name=M60 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 2570 0 0 {name=l237 lab=sample}
C {lab_pin.sym} 60 2600 0 0 {name=l238 lab=sample_b}
C {lab_pin.sym} 100 2630 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 100 2600 0 0 {name=l240 lab=vss}
T {N half of P for equal edges} 150 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 2480 0 0 {name=M61 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 2450 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 1160 2480 0 0 {name=l242 lab=phi2e}
C {lab_pin.sym} 1200 2510 0 0 {name=l243 lab=clear_b}
C {lab_pin.sym} 1200 2480 0 0 {name=l244 lab=vdd}
T {clear delay: L 1 um, small load on phi2e} 1250 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 2600 0 0 {name=M62 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 2570 0 0 {name=l245 lab=clear_b}
C {lab_pin.sym} 1160 2600 0 0 {name=l246 lab=phi2e}
C {lab_pin.sym} 1200 2630 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 1200 2600 0 0 {name=l248 lab=vss}
T {N half of P for equal edges} 1250 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 2480 0 0 {name=M63 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 2450 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 2260 2480 0 0 {name=l250 lab=clear_b}
C {lab_pin.sym} 2300 2510 0 0 {name=l251 lab=clear}
C {lab_pin.sym} 2300 2480 0 0 {name=l252 lab=vdd}
T {clear delay: L 1 um, about 0.45 ns a stage} 2350 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 2600 0 0 {name=M64 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 2570 0 0 {name=l253 lab=clear}
C {lab_pin.sym} 2260 2600 0 0 {name=l254 lab=clear_b}
C {lab_pin.sym} 2300 2630 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 2300 2600 0 0 {name=l256 lab=vss}
T {N half of P for equal edges} 2350 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 2360 0 0 {name=M65 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3400 2330 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} 3360 2360 0 0 {name=l258 lab=gap1_2}
C {lab_pin.sym} 3400 2390 0 0 {name=l259 lab=inject_b_stack}
C {lab_pin.sym} 3400 2360 0 0 {name=l260 lab=vdd}
T {injection NOR: series P at 4x N} 3450 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 2480 0 0 {name=M66 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3400 2450 0 0 {name=l261 lab=inject_b_stack}
C {lab_pin.sym} 3360 2480 0 0 {name=l262 lab=inject_tail}
C {lab_pin.sym} 3400 2510 0 0 {name=l263 lab=inject_b}
C {lab_pin.sym} 3400 2480 0 0 {name=l264 lab=vdd}
T {injection NOR: series P at 4x N} 3450 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 2600 0 0 {name=M67 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3400 2570 0 0 {name=l265 lab=inject_b}
C {lab_pin.sym} 3360 2600 0 0 {name=l266 lab=gap1_2}
C {lab_pin.sym} 3400 2630 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 3400 2600 0 0 {name=l268 lab=vss}
T {injection NOR: 0.4 um keeps the cinj rise on phi1} 3450 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3880 2600 0 0 {name=M68 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3900 2570 0 0 {name=l269 lab=inject_b}
C {lab_pin.sym} 3860 2600 0 0 {name=l270 lab=inject_tail}
C {lab_pin.sym} 3900 2630 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 3900 2600 0 0 {name=l272 lab=vss}
T {injection NOR: holds inject_b low in the tail} 3950 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 2360 0 0 {name=M69 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4500 2330 0 0 {name=l273 lab=vdd}
C {lab_pin.sym} 4460 2360 0 0 {name=l274 lab=clear}
C {lab_pin.sym} 4500 2390 0 0 {name=l275 lab=inject_tail_stack}
C {lab_pin.sym} 4500 2360 0 0 {name=l276 lab=vdd}
T {tail NOR: series P at 4x N} 4550 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 2480 0 0 {name=M70 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4500 2450 0 0 {name=l277 lab=inject_tail_stack}
C {lab_pin.sym} 4460 2480 0 0 {name=l278 lab=clk_buf}
C {lab_pin.sym} 4500 2510 0 0 {name=l279 lab=inject_tail}
C {lab_pin.sym} 4500 2480 0 0 {name=l280 lab=vdd}
T {tail NOR: series P at 4x N} 4550 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 2600 0 0 {name=M71 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 2570 0 0 {name=l281 lab=inject_tail}
C {lab_pin.sym} 4460 2600 0 0 {name=l282 lab=clear}
C {lab_pin.sym} 4500 2630 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 4500 2600 0 0 {name=l284 lab=vss}
T {tail NOR: cinj falls on clear} 4550 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4980 2600 0 0 {name=M72 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5000 2570 0 0 {name=l285 lab=inject_tail}
C {lab_pin.sym} 4960 2600 0 0 {name=l286 lab=clk_buf}
C {lab_pin.sym} 5000 2630 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 5000 2600 0 0 {name=l288 lab=vss}
T {tail NOR: holds the tail low while clk is high} 5050 2590 0 0 0.2 0.2 {}
T {cinj is gap1_2 OR (clk low AND clear low), with no feedback loop. Keep it so: a cross-coupled
latch here let Newton diverge to NaN whenever a long time step landed on its flip.
inject_tail must be up before gap1_2 falls: two fast stages from clk_b against three, two of them slow.} 3380 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 2920 0 0 {name=M73 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 2890 0 0 {name=l289 lab=vdd}
C {lab_pin.sym} 60 2920 0 0 {name=l290 lab=inject_b}
C {lab_pin.sym} 100 2950 0 0 {name=l291 lab=inject_1}
C {lab_pin.sym} 100 2920 0 0 {name=l292 lab=vdd}
T {injection taper: fanout 4} 150 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 3040 0 0 {name=M74 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 3010 0 0 {name=l293 lab=inject_1}
C {lab_pin.sym} 60 3040 0 0 {name=l294 lab=inject_b}
C {lab_pin.sym} 100 3070 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 100 3040 0 0 {name=l296 lab=vss}
T {N half of P for equal edges} 150 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 2920 0 0 {name=M75 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 2890 0 0 {name=l297 lab=vdd}
C {lab_pin.sym} 1160 2920 0 0 {name=l298 lab=inject_1}
C {lab_pin.sym} 1200 2950 0 0 {name=l299 lab=inject_2}
C {lab_pin.sym} 1200 2920 0 0 {name=l300 lab=vdd}
T {injection taper: fanout 4} 1250 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 3040 0 0 {name=M76 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 3010 0 0 {name=l301 lab=inject_2}
C {lab_pin.sym} 1160 3040 0 0 {name=l302 lab=inject_1}
C {lab_pin.sym} 1200 3070 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 1200 3040 0 0 {name=l304 lab=vss}
T {N half of P for equal edges} 1250 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 2920 0 0 {name=M77 l=0.13u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 2890 0 0 {name=l305 lab=vdd}
C {lab_pin.sym} 2260 2920 0 0 {name=l306 lab=inject_2}
C {lab_pin.sym} 2300 2950 0 0 {name=l307 lab=cinj}
C {lab_pin.sym} 2300 2920 0 0 {name=l308 lab=vdd}
T {injection driver: 1.3 pF within 0.5 ns at ss} 2350 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 3040 0 0 {name=M78 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 3010 0 0 {name=l309 lab=cinj}
C {lab_pin.sym} 2260 3040 0 0 {name=l310 lab=inject_2}
C {lab_pin.sym} 2300 3070 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 2300 3040 0 0 {name=l312 lab=vss}
T {N half of P for equal edges} 2350 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 2920 0 0 {name=M81 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3400 2890 0 0 {name=l321 lab=vdd}
C {lab_pin.sym} 3360 2920 0 0 {name=l322 lab=nor2}
C {lab_pin.sym} 3400 2950 0 0 {name=l323 lab=sample_enable_b}
C {lab_pin.sym} 3400 2920 0 0 {name=l324 lab=vdd}
T {strobe delay: L 0.5 um sets sample about 1 ns ahead} 3450 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 3040 0 0 {name=M82 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3400 3010 0 0 {name=l325 lab=sample_enable_b}
C {lab_pin.sym} 3360 3040 0 0 {name=l326 lab=nor2}
C {lab_pin.sym} 3400 3070 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 3400 3040 0 0 {name=l328 lab=vss}
T {N half of P for equal edges} 3450 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 2920 0 0 {name=M83 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4500 2890 0 0 {name=l329 lab=vdd}
C {lab_pin.sym} 4460 2920 0 0 {name=l330 lab=sample_enable_b}
C {lab_pin.sym} 4500 2950 0 0 {name=l331 lab=sample_enable}
C {lab_pin.sym} 4500 2920 0 0 {name=l332 lab=vdd}
T {strobe delay: sharp edge into the NAND, fanout 2} 4550 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 3040 0 0 {name=M84 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 3010 0 0 {name=l333 lab=sample_enable}
C {lab_pin.sym} 4460 3040 0 0 {name=l334 lab=sample_enable_b}
C {lab_pin.sym} 4500 3070 0 0 {name=l335 lab=vss}
C {lab_pin.sym} 4500 3040 0 0 {name=l336 lab=vss}
T {N half of P for equal edges} 4550 3030 0 0 0.2 0.2 {}
