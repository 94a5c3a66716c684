v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -200 -300 0 0 {name=p1 lab=vocm_act}
C {opin.sym} -200 -260 0 0 {name=p2 lab=vocm_rst}
C {opin.sym} -200 -220 0 0 {name=p3 lab=vrefcm}
C {opin.sym} -200 -180 0 0 {name=p4 lab=vx}
C {iopin.sym} -200 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=vss}
T {main ladder: 50 units in series, vx at 3.5 and vocm_rst at 16 units from vss; the reset tails of the cmfbs feed about 3 uA into vx, which lifts it about half a unit} 0 -320 0 0 0.3 0.3 {}
T {unit 2u x 11.2u, about 1.5 kohm: ladder near 16 uA at 1.2 V, wide units for matching} 0 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1a lab=n1}
C {lab_pin.sym} 0 30 0 0 {name=l1b lab=vss}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=R2 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -30 0 0 {name=l2a lab=n2}
C {lab_pin.sym} 100 30 0 0 {name=l2b lab=n1}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R3 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l3a lab=n3}
C {lab_pin.sym} 200 30 0 0 {name=l3b lab=n2}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R4 w=2e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l4a lab=vx}
C {lab_pin.sym} 300 30 0 0 {name=l4b lab=n3}
C {sg13g2_pr/rppd.sym} 300 100 0 0 {name=R4B w=2e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 70 0 0 {name=l4c lab=n4}
C {lab_pin.sym} 300 130 0 0 {name=l4d lab=vx}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R5 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l5a lab=n5}
C {lab_pin.sym} 400 30 0 0 {name=l5b lab=n4}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=R6 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l6a lab=n6}
C {lab_pin.sym} 500 30 0 0 {name=l6b lab=n5}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R7 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l7a lab=n7}
C {lab_pin.sym} 600 30 0 0 {name=l7b lab=n6}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=R8 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 0 0 {name=l8a lab=n8}
C {lab_pin.sym} 700 30 0 0 {name=l8b lab=n7}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R9 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l9a lab=n9}
C {lab_pin.sym} 800 30 0 0 {name=l9b lab=n8}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R10 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l10a lab=n10}
C {lab_pin.sym} 900 30 0 0 {name=l10b lab=n9}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R11 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l11a lab=n11}
C {lab_pin.sym} 0 230 0 0 {name=l11b lab=n10}
C {sg13g2_pr/rppd.sym} 100 200 0 0 {name=R12 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 170 0 0 {name=l12a lab=n12}
C {lab_pin.sym} 100 230 0 0 {name=l12b lab=n11}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=R13 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 0 {name=l13a lab=n13}
C {lab_pin.sym} 200 230 0 0 {name=l13b lab=n12}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=R14 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 170 0 0 {name=l14a lab=n14}
C {lab_pin.sym} 300 230 0 0 {name=l14b lab=n13}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=R15 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 0 {name=l15a lab=n15}
C {lab_pin.sym} 400 230 0 0 {name=l15b lab=n14}
C {sg13g2_pr/rppd.sym} 500 200 0 0 {name=R16 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 170 0 0 {name=l16a lab=vocm_rst}
C {lab_pin.sym} 500 230 0 0 {name=l16b lab=n15}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=R17 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 0 {name=l17a lab=n17}
C {lab_pin.sym} 600 230 0 0 {name=l17b lab=vocm_rst}
C {sg13g2_pr/rppd.sym} 700 200 0 0 {name=R18 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 170 0 0 {name=l18a lab=n18}
C {lab_pin.sym} 700 230 0 0 {name=l18b lab=n17}
C {sg13g2_pr/rppd.sym} 800 200 0 0 {name=R19 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 170 0 0 {name=l19a lab=n19}
C {lab_pin.sym} 800 230 0 0 {name=l19b lab=n18}
C {sg13g2_pr/rppd.sym} 900 200 0 0 {name=R20 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 170 0 0 {name=l20a lab=n20}
C {lab_pin.sym} 900 230 0 0 {name=l20b lab=n19}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R21 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l21a lab=n21}
C {lab_pin.sym} 0 430 0 0 {name=l21b lab=n20}
C {sg13g2_pr/rppd.sym} 100 400 0 0 {name=R22 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 370 0 0 {name=l22a lab=n22}
C {lab_pin.sym} 100 430 0 0 {name=l22b lab=n21}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=R23 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 370 0 0 {name=l23a lab=n23}
C {lab_pin.sym} 200 430 0 0 {name=l23b lab=n22}
C {sg13g2_pr/rppd.sym} 300 400 0 0 {name=R24 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 370 0 0 {name=l24a lab=n24}
C {lab_pin.sym} 300 430 0 0 {name=l24b lab=n23}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=R25 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 370 0 0 {name=l25a lab=n25}
C {lab_pin.sym} 400 430 0 0 {name=l25b lab=n24}
C {sg13g2_pr/rppd.sym} 500 400 0 0 {name=R26 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 370 0 0 {name=l26a lab=n26}
C {lab_pin.sym} 500 430 0 0 {name=l26b lab=n25}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=R27 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 0 {name=l27a lab=n27}
C {lab_pin.sym} 600 430 0 0 {name=l27b lab=n26}
C {sg13g2_pr/rppd.sym} 700 400 0 0 {name=R28 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 370 0 0 {name=l28a lab=n28}
C {lab_pin.sym} 700 430 0 0 {name=l28b lab=n27}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=R29 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l29a lab=n29}
C {lab_pin.sym} 800 430 0 0 {name=l29b lab=n28}
C {sg13g2_pr/rppd.sym} 900 400 0 0 {name=R30 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 370 0 0 {name=l30a lab=n30}
C {lab_pin.sym} 900 430 0 0 {name=l30b lab=n29}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R31 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l31a lab=n31}
C {lab_pin.sym} 0 630 0 0 {name=l31b lab=n30}
C {sg13g2_pr/rppd.sym} 100 600 0 0 {name=R32 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 570 0 0 {name=l32a lab=n32}
C {lab_pin.sym} 100 630 0 0 {name=l32b lab=n31}
C {sg13g2_pr/rppd.sym} 200 600 0 0 {name=R33 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 570 0 0 {name=l33a lab=n33}
C {lab_pin.sym} 200 630 0 0 {name=l33b lab=n32}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=R34 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 570 0 0 {name=l34a lab=n34}
C {lab_pin.sym} 300 630 0 0 {name=l34b lab=n33}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=R35 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 0 {name=l35a lab=n35}
C {lab_pin.sym} 400 630 0 0 {name=l35b lab=n34}
C {sg13g2_pr/rppd.sym} 500 600 0 0 {name=R36 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 570 0 0 {name=l36a lab=n36}
C {lab_pin.sym} 500 630 0 0 {name=l36b lab=n35}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=R37 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 0 {name=l37a lab=n37}
C {lab_pin.sym} 600 630 0 0 {name=l37b lab=n36}
C {sg13g2_pr/rppd.sym} 700 600 0 0 {name=R38 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 570 0 0 {name=l38a lab=n38}
C {lab_pin.sym} 700 630 0 0 {name=l38b lab=n37}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=R39 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 0 {name=l39a lab=n39}
C {lab_pin.sym} 800 630 0 0 {name=l39b lab=n38}
C {sg13g2_pr/rppd.sym} 900 600 0 0 {name=R40 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 570 0 0 {name=l40a lab=n40}
C {lab_pin.sym} 900 630 0 0 {name=l40b lab=n39}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R41 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l41a lab=n41}
C {lab_pin.sym} 0 830 0 0 {name=l41b lab=n40}
C {sg13g2_pr/rppd.sym} 100 800 0 0 {name=R42 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 770 0 0 {name=l42a lab=n42}
C {lab_pin.sym} 100 830 0 0 {name=l42b lab=n41}
C {sg13g2_pr/rppd.sym} 200 800 0 0 {name=R43 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 770 0 0 {name=l43a lab=n43}
C {lab_pin.sym} 200 830 0 0 {name=l43b lab=n42}
C {sg13g2_pr/rppd.sym} 300 800 0 0 {name=R44 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 770 0 0 {name=l44a lab=n44}
C {lab_pin.sym} 300 830 0 0 {name=l44b lab=n43}
C {sg13g2_pr/rppd.sym} 400 800 0 0 {name=R45 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 770 0 0 {name=l45a lab=n45}
C {lab_pin.sym} 400 830 0 0 {name=l45b lab=n44}
C {sg13g2_pr/rppd.sym} 500 800 0 0 {name=R46 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 770 0 0 {name=l46a lab=n46}
C {lab_pin.sym} 500 830 0 0 {name=l46b lab=n45}
C {sg13g2_pr/rppd.sym} 600 800 0 0 {name=R47 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 770 0 0 {name=l47a lab=n47}
C {lab_pin.sym} 600 830 0 0 {name=l47b lab=n46}
C {sg13g2_pr/rppd.sym} 700 800 0 0 {name=R48 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 770 0 0 {name=l48a lab=n48}
C {lab_pin.sym} 700 830 0 0 {name=l48b lab=n47}
C {sg13g2_pr/rppd.sym} 800 800 0 0 {name=R49 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 770 0 0 {name=l49a lab=n49}
C {lab_pin.sym} 800 830 0 0 {name=l49b lab=n48}
C {sg13g2_pr/rppd.sym} 900 800 0 0 {name=R50 w=2e-6 l=11.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 770 0 0 {name=l50a lab=vdd}
C {lab_pin.sym} 900 830 0 0 {name=l50b lab=n49}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l81 lab=vrefcm}
C {lab_pin.sym} 1200 30 0 0 {name=l82 lab=vss}
T {vrefcm decoupling: 2 pF, the minimum, as vrefcm feeds gates only} 1250 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=C2 model=cap_cmim w=63e-6 l=63e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l83 lab=vx}
C {lab_pin.sym} 1200 230 0 0 {name=l84 lab=vss}
T {vx decoupling: 6 pF, against the steps of the reset tail currents at 10 MHz} 1250 180 0 0 0.2 0.2 {}
T {vrefcm ladder: 40 units of 0.5u x 11.4u (6 kohm), vrefcm at 9 and vocm_act at 15 from vss, 5 uA at 1.2 V} 0 480 0 0 0.3 0.3 {}
T {kept apart from the main ladder so that the CMFB tail current into vx cannot lift vrefcm} 0 520 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=RB1 w=0.5e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 670 0 0 {name=lb1a lab=m1}
C {lab_pin.sym} 0 730 0 0 {name=lb1b lab=vss}
C {sg13g2_pr/rppd.sym} 100 700 0 0 {name=RB2 w=0.5e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 670 0 0 {name=lb2a lab=m2}
C {lab_pin.sym} 100 730 0 0 {name=lb2b lab=m1}
C {sg13g2_pr/rppd.sym} 200 700 0 0 {name=RB3 w=0.5e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 670 0 0 {name=lb3a lab=m3}
C {lab_pin.sym} 200 730 0 0 {name=lb3b lab=m2}
C {sg13g2_pr/rppd.sym} 300 700 0 0 {name=RB4 w=0.5e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 670 0 0 {name=lb4a lab=m4}
C {lab_pin.sym} 300 730 0 0 {name=lb4b lab=m3}
C {sg13g2_pr/rppd.sym} 400 700 0 0 {name=RB5 w=0.5e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 670 0 0 {name=lb5a lab=m5}
C {lab_pin.sym} 400 730 0 0 {name=lb5b lab=m4}
C {sg13g2_pr/rppd.sym} 500 700 0 0 {name=RB6 w=0.5e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 670 0 0 {name=lb6a lab=m6}
C {lab_pin.sym} 500 730 0 0 {name=lb6b lab=m5}
C {sg13g2_pr/rppd.sym} 600 700 0 0 {name=RB7 w=0.5e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 670 0 0 {name=lb7a lab=m7}
C {lab_pin.sym} 600 730 0 0 {name=lb7b lab=m6}
C {sg13g2_pr/rppd.sym} 700 700 0 0 {name=RB8 w=0.5e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 670 0 0 {name=lb8a lab=m8}
C {lab_pin.sym} 700 730 0 0 {name=lb8b lab=m7}
C {sg13g2_pr/rppd.sym} 800 700 0 0 {name=RB9 w=0.5e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 670 0 0 {name=lb9a lab=vrefcm}
C {lab_pin.sym} 800 730 0 0 {name=lb9b lab=m8}
C {sg13g2_pr/rppd.sym} 900 700 0 0 {name=RB10 w=0.5e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 670 0 0 {name=lb10a lab=m10}
C {lab_pin.sym} 900 730 0 0 {name=lb10b lab=vrefcm}
C {sg13g2_pr/rppd.sym} 1000 700 0 0 {name=RB11 w=0.5e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 670 0 0 {name=lb11a lab=m11}
C {lab_pin.sym} 1000 730 0 0 {name=lb11b lab=m10}
C {sg13g2_pr/rppd.sym} 1100 700 0 0 {name=RB12 w=0.5e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 670 0 0 {name=lb12a lab=m12}
C {lab_pin.sym} 1100 730 0 0 {name=lb12b lab=m11}
C {sg13g2_pr/rppd.sym} 1200 700 0 0 {name=RB13 w=0.5e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 670 0 0 {name=lb13a lab=m13}
C {lab_pin.sym} 1200 730 0 0 {name=lb13b lab=m12}
C {sg13g2_pr/rppd.sym} 1300 700 0 0 {name=RB14 w=0.5e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 670 0 0 {name=lb14a lab=m14}
C {lab_pin.sym} 1300 730 0 0 {name=lb14b lab=m13}
C {sg13g2_pr/rppd.sym} 1400 700 0 0 {name=RB15 w=0.5e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 670 0 0 {name=lb15a lab=vocm_act}
C {lab_pin.sym} 1400 730 0 0 {name=lb15b lab=m14}
C {sg13g2_pr/rppd.sym} 1500 700 0 0 {name=RB16 w=0.5e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 670 0 0 {name=lb16a lab=m16}
C {lab_pin.sym} 1500 730 0 0 {name=lb16b lab=vocm_act}
C {sg13g2_pr/rppd.sym} 1600 700 0 0 {name=RB17 w=0.5e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 670 0 0 {name=lb17a lab=m17}
C {lab_pin.sym} 1600 730 0 0 {name=lb17b lab=m16}
C {sg13g2_pr/rppd.sym} 1700 700 0 0 {name=RB18 w=0.5e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 670 0 0 {name=lb18a lab=m18}
C {lab_pin.sym} 1700 730 0 0 {name=lb18b lab=m17}
C {sg13g2_pr/rppd.sym} 1800 700 0 0 {name=RB19 w=0.5e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 670 0 0 {name=lb19a lab=m19}
C {lab_pin.sym} 1800 730 0 0 {name=lb19b lab=m18}
C {sg13g2_pr/rppd.sym} 1900 700 0 0 {name=RB20 w=0.5e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 670 0 0 {name=lb20a lab=m20}
C {lab_pin.sym} 1900 730 0 0 {name=lb20b lab=m19}
C {sg13g2_pr/rppd.sym} 2000 700 0 0 {name=RB21 w=0.5e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 670 0 0 {name=lb21a lab=m21}
C {lab_pin.sym} 2000 730 0 0 {name=lb21b lab=m20}
C {sg13g2_pr/rppd.sym} 2100 700 0 0 {name=RB22 w=0.5e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 670 0 0 {name=lb22a lab=m22}
C {lab_pin.sym} 2100 730 0 0 {name=lb22b lab=m21}
C {sg13g2_pr/rppd.sym} 2200 700 0 0 {name=RB23 w=0.5e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 670 0 0 {name=lb23a lab=m23}
C {lab_pin.sym} 2200 730 0 0 {name=lb23b lab=m22}
C {sg13g2_pr/rppd.sym} 2300 700 0 0 {name=RB24 w=0.5e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 670 0 0 {name=lb24a lab=m24}
C {lab_pin.sym} 2300 730 0 0 {name=lb24b lab=m23}
C {sg13g2_pr/rppd.sym} 2400 700 0 0 {name=RB25 w=0.5e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 670 0 0 {name=lb25a lab=m25}
C {lab_pin.sym} 2400 730 0 0 {name=lb25b lab=m24}
C {sg13g2_pr/rppd.sym} 2500 700 0 0 {name=RB26 w=0.5e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 670 0 0 {name=lb26a lab=m26}
C {lab_pin.sym} 2500 730 0 0 {name=lb26b lab=m25}
C {sg13g2_pr/rppd.sym} 2600 700 0 0 {name=RB27 w=0.5e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 670 0 0 {name=lb27a lab=m27}
C {lab_pin.sym} 2600 730 0 0 {name=lb27b lab=m26}
C {sg13g2_pr/rppd.sym} 2700 700 0 0 {name=RB28 w=0.5e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 670 0 0 {name=lb28a lab=m28}
C {lab_pin.sym} 2700 730 0 0 {name=lb28b lab=m27}
C {sg13g2_pr/rppd.sym} 2800 700 0 0 {name=RB29 w=0.5e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 670 0 0 {name=lb29a lab=m29}
C {lab_pin.sym} 2800 730 0 0 {name=lb29b lab=m28}
C {sg13g2_pr/rppd.sym} 2900 700 0 0 {name=RB30 w=0.5e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 670 0 0 {name=lb30a lab=m30}
C {lab_pin.sym} 2900 730 0 0 {name=lb30b lab=m29}
C {sg13g2_pr/rppd.sym} 3000 700 0 0 {name=RB31 w=0.5e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 670 0 0 {name=lb31a lab=m31}
C {lab_pin.sym} 3000 730 0 0 {name=lb31b lab=m30}
C {sg13g2_pr/rppd.sym} 3100 700 0 0 {name=RB32 w=0.5e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3100 670 0 0 {name=lb32a lab=m32}
C {lab_pin.sym} 3100 730 0 0 {name=lb32b lab=m31}
C {sg13g2_pr/rppd.sym} 3200 700 0 0 {name=RB33 w=0.5e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 670 0 0 {name=lb33a lab=m33}
C {lab_pin.sym} 3200 730 0 0 {name=lb33b lab=m32}
C {sg13g2_pr/rppd.sym} 3300 700 0 0 {name=RB34 w=0.5e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 670 0 0 {name=lb34a lab=m34}
C {lab_pin.sym} 3300 730 0 0 {name=lb34b lab=m33}
C {sg13g2_pr/rppd.sym} 3400 700 0 0 {name=RB35 w=0.5e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 670 0 0 {name=lb35a lab=m35}
C {lab_pin.sym} 3400 730 0 0 {name=lb35b lab=m34}
C {sg13g2_pr/rppd.sym} 3500 700 0 0 {name=RB36 w=0.5e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 670 0 0 {name=lb36a lab=m36}
C {lab_pin.sym} 3500 730 0 0 {name=lb36b lab=m35}
C {sg13g2_pr/rppd.sym} 3600 700 0 0 {name=RB37 w=0.5e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 670 0 0 {name=lb37a lab=m37}
C {lab_pin.sym} 3600 730 0 0 {name=lb37b lab=m36}
C {sg13g2_pr/rppd.sym} 3700 700 0 0 {name=RB38 w=0.5e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3700 670 0 0 {name=lb38a lab=m38}
C {lab_pin.sym} 3700 730 0 0 {name=lb38b lab=m37}
C {sg13g2_pr/rppd.sym} 3800 700 0 0 {name=RB39 w=0.5e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3800 670 0 0 {name=lb39a lab=m39}
C {lab_pin.sym} 3800 730 0 0 {name=lb39b lab=m38}
C {sg13g2_pr/rppd.sym} 3900 700 0 0 {name=RB40 w=0.5e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3900 670 0 0 {name=lb40a lab=vdd}
C {lab_pin.sym} 3900 730 0 0 {name=lb40b lab=m39}
