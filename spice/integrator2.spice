* second ORST integrator: active in phi2, reset in phi1, lossy through CQ2

.include ../build/netlist/ota2.spice
.include ../build/netlist/cmfb2.spice
.include ../build/netlist/switches2.spice
.include ../build/netlist/caps2.spice

.subckt integrator2 inp inn outp outn ota_outp ota_outn sum_p sum_n phi1 phi1e phi2 phi2e ibias icm vrefcm vx vdd
+ vss
xota sum_p sum_n ota_outp ota_outn cmc ibias vdd vss ota2
xcmfb outp outn cmc vrefcm vx phi1 phi2 icm vdd vss cmfb2
xswitch sum_p sum_n hold_p hold_n outp outn phi1e phi2e vss switches2
xcap inp inn sum_p sum_n hold_p hold_n outp outn vss caps2

* wire loads, estimates until the layout is extracted
cwsp sum_p vss 4f
cwsn sum_n vss 4f
cwhp hold_p vss 3f
cwhn hold_n vss 3f
cwop outp vss 30f
cwon outn vss 30f
.ends
