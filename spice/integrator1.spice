* first ORST integrator: active in phi1, reset in phi2

.include ../build/netlist/ota.spice
.include ../build/netlist/cmfb.spice
.include ../build/netlist/switches.spice
.include ../build/netlist/caps1.spice

.subckt integrator1 inp inn fbp fbn outp outn ota_outp ota_outn sum_p sum_n phi1 phi1e phi2 phi2e cinj iptat iconst
+ vrefcm vx vdd vss
xota sum_p sum_n ota_outp ota_outn cmc iptat iconst vdd vss ota
xcmfb outp outn cmc vrefcm vx phi2 phi1 iptat vdd vss cmfb
xswitch sum_p sum_n hold_p hold_n outp outn phi2e phi1e vss switches
xcap inp inn fbp fbn sum_p sum_n hold_p hold_n outp outn cinj vss caps1

.ends
