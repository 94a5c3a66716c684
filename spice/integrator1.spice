* first ORST integrator: active in phi1, reset in phi2

.include ../build/netlist/ota1.spice
.include ../build/netlist/cmfb1.spice
.include ../build/netlist/switches1.spice
.include ../build/netlist/caps1.spice

.subckt integrator1 inp inn fbp fbn outp outn ota_outp ota_outn sum_p sum_n phi1 phi1e phi2 phi2e cinj ibias icm
+ vrefcm vx vdd vss
xota sum_p sum_n ota_outp ota_outn cmc ibias vdd vss ota1
xcmfb outp outn cmc vrefcm vx phi2 phi1 icm vdd vss cmfb1
xswitch sum_p sum_n hold_p hold_n outp outn phi2e phi1e vss switches1
xcap inp inn fbp fbn sum_p sum_n hold_p hold_n outp outn cinj vss caps1

.ends
