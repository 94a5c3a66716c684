amplify loop of integrator 1 alone, with the loads it sees in phi1

vdd vdd 0 {vdd}

* bias lines and references as the bias block and cmref give them
iota vdd ibias 10u
icm vdd icm 10u
vrefcm vrefcm 0 {0.225*vdd}
vx vx 0 {0.08*vdd}

* phi1 held: integrator 1 amplifies, the input shunts hold the C11 plates at vss, and integrator 2
* resets, so it holds the C12 plates and the C21 top plates at the reset level
vphi1 phi1 0 {vdd}
vphi2 phi2 0 0
vcinj cinj 0 {vdd}
vreset rst 0 {0.32*vdd}

xdut 0 0 rst rst outp outn ota_outp ota_outn sum_p sum_n phi1 phi1 phi2 phi2 cinj ibias icm vrefcm vx vdd 0
+ integrator1
vinjp outp ota_outp dc 0 ac 0
vinjn outn ota_outn dc 0 ac 0
iinjp 0 ota_outp dc 0 ac 0
iinjn 0 ota_outn dc 0 ac 0

* C21 of integrator 2, six units a side, and the wire to it
xc21p outp rst cap_cmim w=31.6e-6 l=31.6e-6 m=1
xc21n outn rst cap_cmim w=31.6e-6 l=31.6e-6 m=1
cwp outp 0 25f
cwn outn 0 25f

* the summing nodes see only capacitors, gates and off switches, so each is tied to the reset
* level through 10 H, a DC short that the loop cannot see above 100 kHz
lsp sum_p rst 10
lsn sum_n rst 10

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
