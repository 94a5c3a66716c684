amplify loop of integrator 1 alone, with the loads it sees in phi1
.include ../spice/integrator2.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/cmref.spice

vdd vdd 0 {vdd}

* phi1 held: integrator 1 amplifies with its C11 plates shunted to vss, and integrator 2 resets,
* so it drives the C12 plates and holds the C21 top plates through its reset network
xbias ib1 icm1 ib2 icm2 vdd 0 bias
xcmref vocm_act vocm_rst vrefcm vx vdd 0 cmref
vphi1 phi1 0 {vdd}
vphi2 phi2 0 0
vcinj cinj 0 {vdd}
vadc adc 0 0

xdut 0 0 out2n out2p outp outn ota_outp ota_outn sum_p sum_n phi1 phi1 phi2 phi2 cinj ib1 icm1 vrefcm vx vdd 0
+ integrator1
vinjp outp ota_outp dc 0 ac 0
vinjn outn ota_outn dc 0 ac 0
iinjp 0 ota_outp dc 0 ac 0
iinjn 0 ota_outn dc 0 ac 0

xint2 outp outn out2p out2n out2p out2n sum2p sum2n phi1 phi1 phi2 phi2 ib2 icm2 vrefcm vx vdd 0 integrator2
xadcp out2p adc cap_cmim w=25.8e-6 l=25.8e-6 m=1
xadcn out2n adc cap_cmim w=25.8e-6 l=25.8e-6 m=1

* the summing nodes see only capacitors, gates and off switches, so each is tied to the reset
* level through 10 H, a DC short that the loop cannot see above 100 kHz
vsum sum_dc 0 {0.32*vdd}
lsp sum_p sum_dc 10
lsn sum_n sum_dc 10

* the floating CI2 plates have no DC path, so every node gets 1e12 ohm to ground
.option method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
set norefvalue
save outp outn ota_outp ota_outn sum_p vinjp#branch vinjn#branch

op
echo "amplify_sum_v = $&v(sum_p)"
echo "amplify_out_v = $&v(ota_outp)"

* antiphase injection on the two outputs
alter @vinjn[acphase] = 180
alter @iinjn[acphase] = 180

alter @vinjp[acmag] = 1
alter @vinjn[acmag] = 1
ac dec 40 100k 2G
let tv = -(v(ota_outp) - v(ota_outn))/(v(outp) - v(outn))
set voltage_run = $curplot
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0

alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
ac dec 40 100k 2G
let iload = -(i(vinjp) - i(vinjn))
let ti = (2 - iload)/iload

let tv = {$voltage_run}.tv
let loopgain = (tv*ti - 1)/(tv + ti + 2)
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac ugf when gain_db=0 fall=1
meas ac phase_ugf find phase_deg at=$&ugf

* a wrapped phase must not read as a large margin
let pm = 180 + phase_ugf
while pm > 180
  let pm = pm - 360
end
while pm <= -180
  let pm = pm + 360
end
let ugf_mhz = ugf/1e6
echo "amplify_pm_deg = $&pm"
echo "amplify_ugf_mhz = $&ugf_mhz"
.endc
.end
