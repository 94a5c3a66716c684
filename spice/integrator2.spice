* second ORST integrator: active in phi2, reset in phi1, lossy through CQ2

.include ../build/netlist/ota.spice
.include ../build/netlist/cmfb.spice
.include ../build/netlist/switches.spice
.include ../build/netlist/caps2.spice

.subckt integrator2 inp inn outp outn ota_outp ota_outn sum_p sum_n phi1 phi1e phi2 phi2e iptat iconst vrefcm vx vdd
+ vss
xota sum_p sum_n ota_outp ota_outn cmc iptat iconst vdd vss ota
xcmfb outp outn cmc vrefcm vx phi1 phi2 iptat vdd vss cmfb
xswitch sum_p sum_n hold_p hold_n outp outn phi1e phi2e vss switches
xcap inp inn sum_p sum_n hold_p hold_n outp outn vss caps2

* wire loads: the extracted integrator 1 scaled by the arrays (48 against 100 cap_cmim cells),
* with the couplings between the two sides drawn as capacitors
cwop outp vss 93f
cwon outn vss 93f
cwoo outp outn 54f
cwsp sum_p vss 20f
cwsn sum_n vss 20f
cwss sum_p sum_n 24f
cwsh1 sum_p hold_p 15f
cwsh2 sum_n hold_n 15f
cwsh3 sum_p hold_n 7f
cwsh4 sum_n hold_p 7f
cwhp hold_p vss 22f
cwhn hold_n vss 22f
cwhh hold_p hold_n 42f
cwoh1 outp hold_n 13f
cwoh2 outn hold_p 13f
.ends
