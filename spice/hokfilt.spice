* hokfilt top level
.include ../build/netlist/input_reset.spice
.include ../build/netlist/clockgen.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/cmref.spice
.include integrator1.spice
.include integrator2.spice

.subckt hokfilt vdd vss inp inn outp outn clk sample
xclock clk phi1 phi1e phi2 phi2e cinj sample vdd vss clockgen
xbias iptat1 iconst1 iptat2 iconst2 vdd vss bias
xref vocm_act vocm_rst vrefcm vx vdd vss cmref
xinput inp inn c11p c11n phi1 vss input_reset

* the cross from integrator 2 back to integrator 1 sets the resonator's sign; each OTA output
* pin joins its integrator's output, and the summing-node pins stay open
xint1 c11p c11n outn outp v1p v1n v1p v1n sum1p sum1n phi1 phi1e phi2 phi2e cinj iptat1 iconst1 vrefcm vx vdd vss
+ integrator1
xint2 v1p v1n outp outn outp outn sum2p sum2n phi1 phi1e phi2 phi2e iptat2 iconst2 vrefcm vx vdd vss integrator2

* wire load estimates
cw_c11p c11p vss 15f
cw_c11n c11n vss 15f
cw_v1p v1p vss 25f
cw_v1n v1n vss 25f
cw_outp outp vss 40f
cw_outn outn vss 40f
cw_phi1 phi1 vss 60f
cw_phi1e phi1e vss 60f
cw_phi2 phi2 vss 60f
cw_phi2e phi2e vss 60f
cw_cinj cinj vss 40f
cw_sample sample vss 30f
cw_vrefcm vrefcm vss 20f
cw_vx vx vss 20f
.ends hokfilt
