* both integrators held in each clock state, each on its own references, for the model's DC
* transfer and noise runs. Neighbouring stages are replaced by the cmref levels they sit at, so
* no noise of one integrator reaches the other's output here; the model adds those paths.

* phi1 state: integrator 1 amplifies, integrator 2 resets
xbias_a ib1_a icm1_a ib2_a icm2_a vdd 0 bias
xcmref_a act_a rst_a vrefcm_a vx_a vdd 0 cmref
xint1_a 0 0 rst_a rst_a oa1p oa1n oa1p oa1n sa1p sa1n vdd vdd 0 0 vdd ib1_a icm1_a vrefcm_a vx_a vdd 0
+ integrator1
xint2_a act_a act_a oa2p oa2n oa2p oa2n sa2p sa2n vdd vdd 0 0 ib2_a icm2_a vrefcm_a vx_a vdd 0 integrator2
xadcp_a oa2p 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
xadcn_a oa2n 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1

* phi2 state: integrator 1 resets, integrator 2 amplifies
xbias_b ib1_b icm1_b ib2_b icm2_b vdd 0 bias
xcmref_b act_b rst_b vrefcm_b vx_b vdd 0 cmref
vin_b in_b 0 {0.5*vdd}
vadc_b adc_b 0 {0.25*vdd}
xint1_b in_b in_b act_b act_b ob1p ob1n ob1p ob1n sb1p sb1n 0 0 vdd vdd 0 ib1_b icm1_b vrefcm_b vx_b vdd 0
+ integrator1
xint2_b rst_b rst_b ob2p ob2n ob2p ob2n sb2p sb2n 0 0 vdd vdd ib2_b icm2_b vrefcm_b vx_b vdd 0 integrator2
xadcp_b ob2p adc_b cap_cmim w=25.8e-6 l=25.8e-6 m=1
xadcn_b ob2n adc_b cap_cmim w=25.8e-6 l=25.8e-6 m=1

* each output carries the capacitor of the stage it drives (C21, 6 units, for integrator 1; C12,
* 4 units, for integrator 2), whose far plate sits on a summing node, here held at the reset level
vload load 0 {0.32*vdd}
xl1ap oa1p load cap_cmim w=12.9e-6 l=12.9e-6 m=6
xl1an oa1n load cap_cmim w=12.9e-6 l=12.9e-6 m=6
xl2ap oa2p load cap_cmim w=12.9e-6 l=12.9e-6 m=4
xl2an oa2n load cap_cmim w=12.9e-6 l=12.9e-6 m=4
xl1bp ob1p load cap_cmim w=12.9e-6 l=12.9e-6 m=6
xl1bn ob1n load cap_cmim w=12.9e-6 l=12.9e-6 m=6
xl2bp ob2p load cap_cmim w=12.9e-6 l=12.9e-6 m=4
xl2bn ob2n load cap_cmim w=12.9e-6 l=12.9e-6 m=4

* an amplifying integrator's summing nodes see only capacitors, gates and off switches, so each
* is tied through 1 MH: a short for the DC transfer, open for the noise runs down to 1 kHz. vd1 and
* vd2 drive the pair differentially. With servo at -1 each pair is driven by its own output as
* well, which balances it for the first operating point of the transfer run; at 0 the servo
* source is a plain short.
vsum1 tie1n 0 {vsum1}
vd1 tie1p mid1 dc {balance1} ac 1
eservo1 mid1 tie1n oa1p oa1n {servo}
la1p sa1p tie1p 1e6
la1n sa1n tie1n 1e6
vsum2 tie2n 0 {vsum2}
vd2 tie2p mid2 dc {balance2} ac 1
eservo2 mid2 tie2n ob2p ob2n {servo}
lb2p sb2p tie2p 1e6
lb2n sb2n tie2n 1e6

* voltage across each integrating capacitor, the charge that the hold keeps; CI's plates are
* crossed, so the probe is out_p - out_n + hold_p - hold_n
ea1 st1 0 oa1p oa1n 1
es1 state1 st1 xint1_a.hold_p xint1_a.hold_n 1
eb2 st2 0 ob2p ob2n 1
es2 state2 st2 xint2_b.hold_p xint2_b.hold_n 1

* the floating CI plates of each resetting integrator, tied through 1 MH to the reset level: a DC
* path, so that no operating point rests on rshunt alone, and open for the noise runs, whose
* resonance with CI falls near 70 Hz
lh1bp xint1_b.hold_p rst_b 1e6
lh1bn xint1_b.hold_n rst_b 1e6
lh2ap xint2_a.hold_p rst_a 1e6
lh2an xint2_a.hold_n rst_a 1e6
