bias generator: line currents, core voltage, supply current and the input pair's gm after a supply ramp
.include ../../spice/integrator2.spice
.param ramp=10u settle=10u

* a ramp and a settle rather than an operating point, since a failed op turns into a transient
* one and can leave the start-up latch undecided
vdd vdd 0 pwl(0 0 {ramp} {vdd} {ramp+settle} {vdd})
xbias ip1 ic1 ip2 ic2 vdd 0 bias

* each output into the pmos diode that it drives in the ota
vsense_p vdd load_p 0
vsense_c vdd load_c 0
xload_p1 ip1 ip1 load_p load_p sg13_lv_pmos w=24u l=0.5u ng=2 m=1
xload_c1 ic1 ic1 load_c load_c sg13_lv_pmos w=12u l=1u ng=2 m=1

* the second pair of lines biases integrator 2 held in reset, whose input pair is the one whose gm
* the ptat line must hold. It and its references run from a supply of their own, so idd is the bias
* block's with the first pair of lines only
vddi vddi 0 pwl(0 0 {ramp} {vdd} {ramp+settle} {vdd})
xref vocm_act vocm_rst vrefcm vx vddi 0 cmref
xint vocm_rst vocm_rst outp outn outp outn sum_p sum_n vddi vddi 0 0 ip2 ic2 vrefcm vx vddi 0 integrator2

* reads the circuit temperature for the pair's gm
btemp kelvin 0 v=temper+273.15
rtemp kelvin 0 1meg

.tran 10n {ramp+settle} 0 50n
.option method=gear reltol=1e-4 rshunt=1e12
.save v(vdd) v(xbias.nres) v(kelvin) i(vsense_p) i(vsense_c) i(vdd)

.control
set num_threads=1
set norefvalue
run

* design value of every line at tt, and the pair's gm there
let design = 20e-6
let pair_gm_design = 2.40

let tend = time[length(time)-1]
let tavg = tend - 1u
meas tran ptat avg i(vsense_p) from=$&tavg to=$&tend
meas tran const avg i(vsense_c) from=$&tavg to=$&tend
meas tran core avg v(xbias.nres) from=$&tavg to=$&tend
meas tran supply avg i(vdd) from=$&tavg to=$&tend
let kelvin_end = v(kelvin)[length(time)-1]
let start_level = 0.9*core
meas tran start when v(xbias.nres)=$&start_level rise=1

let ptat_ua = 1e6*ptat
let const_ua = 1e6*const
let ptat_ratio = ptat/design
let const_ratio = const/design
let gm_ratio = (ptat*300.15/kelvin_end)/design
let core_mv = 1e3*core
let idd_ua = -1e6*supply
let start_us = 1e6*start
let gm_pair = @n.xint.xota.xm7.nsg13_lv_pmos[gm] + @n.xint.xota.xm8.nsg13_lv_pmos[gm]
let pair_gm_ms = 0.5e3*gm_pair
let pair_gm_ratio = pair_gm_ms/pair_gm_design
echo "ptat_ua = $&ptat_ua"
echo "const_ua = $&const_ua"
echo "ptat_ratio = $&ptat_ratio"
echo "const_ratio = $&const_ratio"
echo "gm_ratio = $&gm_ratio"
echo "core_mv = $&core_mv"
echo "idd_ua = $&idd_ua"
echo "start_us = $&start_us"
echo "pair_gm_ms = $&pair_gm_ms"
echo "pair_gm_ratio = $&pair_gm_ratio"
.endc
.end
