bias and cmref start-up and operating point

.param ramp_us=1
* core resistor at typical
.param core_ohm=23.8k
.param tstart=0.1u
.param tstop={tstart + ramp_us*1u + 8u}
.csparam ramp_s={ramp_us*1u} start_s={tstart} supply={vdd} rcore={core_ohm}

vsup vdd 0 pwl(0 0 {tstart} 0 {tstart + ramp_us*1u} {vdd})

xbias ib_ota1 ib_cm1 ib_ota2 ib_cm2 vdd 0 bias
xcmref vocm_act vocm_rst vrefcm vx vdd 0 cmref

* consumer diodes
vm1 ib_ota1 d1 0
vm2 ib_cm1 d2 0
vm3 ib_ota2 d3 0
vm4 ib_cm2 d4 0
xload1 d1 d1 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xload2 d2 d2 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xload3 d3 d3 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xload4 d4 d4 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

.option method=gear reltol=1e-4
.tran 10n {tstop} 0 20n

.control
set num_threads=1
set norefvalue
save v(vdd) v(xbias.nres) i(vsup) i(vm1) i(vm2) i(vm3) i(vm4) v(vx) v(vrefcm) v(vocm_rst) v(vocm_act)
run

let last = length(time) - 1
let tend = time[last]
let tcross = start_s + ramp_s * 1.08 / supply
let core = v(xbias.nres) / rcore
let final = core[last]

* last sample outside 10% of the final current
let k = last
while k > 0
  if abs(core[k] - final) > 0.1 * final
    break
  end
  let k = k - 1
end
let settle = (time[k] - tcross) * 1e6
if settle < 0
  let settle = 0
end
* a core left at zero current counts as never settled
if final < 0.1 * 1e-6
  let settle = (tend - tcross) * 1e6
end
echo "bias_settle_us = $&settle"

* averages over the last microsecond
let first = last
while time[first] > tend - 1e-6
  let first = first - 1
end
let ib_ota1 = mean(i(vm1)[first,last]) * 1e6
let ib_cm1 = mean(i(vm2)[first,last]) * 1e6
let ib_ota2 = mean(i(vm3)[first,last]) * 1e6
let ib_cm2 = mean(i(vm4)[first,last]) * 1e6
let idd_ua = -mean(i(vsup)[first,last]) * 1e6
let core_ua = final * 1e6
echo "ib_ota1_ua = $&ib_ota1"
echo "ib_cm1_ua = $&ib_cm1"
echo "ib_ota2_ua = $&ib_ota2"
echo "ib_cm2_ua = $&ib_cm2"
echo "core_ua = $&core_ua"

let vx_ratio = v(vx)[last] / v(vdd)[last]
let vrefcm_ratio = v(vrefcm)[last] / v(vdd)[last]
let vocm_rst_ratio = v(vocm_rst)[last] / v(vdd)[last]
let vocm_act_ratio = v(vocm_act)[last] / v(vdd)[last]
echo "vx_ratio = $&vx_ratio"
echo "vrefcm_ratio = $&vrefcm_ratio"
echo "vocm_rst_ratio = $&vocm_rst_ratio"
echo "vocm_act_ratio = $&vocm_act_ratio"
echo "idd_ua = $&idd_ua"
.endc
.end
