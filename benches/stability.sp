stability of both integrator loops, amplify and reset, differential and common mode
.include ../spice/integrator2.spice

vdd vdd 0 {vdd}

* phi1 state: integrator 1 amplifies, integrator 2 resets
xbias_a ib1_a icm1_a ib2_a icm2_a vdd 0 bias
xcmref_a vocm_act_a vocm_rst_a vrefcm_a vx_a vdd 0 cmref
vphi1_a phi1_a 0 {vdd}
vphi2_a phi2_a 0 0
vcinj_a cinj_a 0 {vdd}
vin1_a in1_a 0 0
vadc_a adc_a 0 0

xint1_a in1_a in1_a fa2n fa2p fa1p fa1n oa1p oa1n sa1p sa1n phi1_a phi1_a phi2_a phi2_a cinj_a ib1_a icm1_a
+ vrefcm_a vx_a vdd 0 integrator1
vinja1p fa1p oa1p dc 0 ac 0
vinja1n fa1n oa1n dc 0 ac 0
iinja1p 0 oa1p dc 0 ac 0
iinja1n 0 oa1n dc 0 ac 0

xint2_a fa1p fa1n fa2p fa2n oa2p oa2n sa2p sa2n phi1_a phi1_a phi2_a phi2_a ib2_a icm2_a vrefcm_a vx_a vdd 0
+ integrator2
vinja2p fa2p oa2p dc 0 ac 0
vinja2n fa2n oa2n dc 0 ac 0
iinja2p 0 oa2p dc 0 ac 0
iinja2n 0 oa2n dc 0 ac 0
xadcp_a fa2p adc_a cap_cmim w=25.8e-6 l=25.8e-6 m=1
xadcn_a fa2n adc_a cap_cmim w=25.8e-6 l=25.8e-6 m=1

* phi2 state: integrator 1 resets, integrator 2 amplifies
xbias_b ib1_b icm1_b ib2_b icm2_b vdd 0 bias
xcmref_b vocm_act_b vocm_rst_b vrefcm_b vx_b vdd 0 cmref
vphi1_b phi1_b 0 0
vphi2_b phi2_b 0 {vdd}
vcinj_b cinj_b 0 0
vin1_b in1_b 0 {0.5*vdd}
vadc_b adc_b 0 {0.25*vdd}

xint1_b in1_b in1_b fb2n fb2p fb1p fb1n ob1p ob1n sb1p sb1n phi1_b phi1_b phi2_b phi2_b cinj_b ib1_b icm1_b
+ vrefcm_b vx_b vdd 0 integrator1
vinjb1p fb1p ob1p dc 0 ac 0
vinjb1n fb1n ob1n dc 0 ac 0
iinjb1p 0 ob1p dc 0 ac 0
iinjb1n 0 ob1n dc 0 ac 0

xint2_b fb1p fb1n fb2p fb2n ob2p ob2n sb2p sb2n phi1_b phi1_b phi2_b phi2_b ib2_b icm2_b vrefcm_b vx_b vdd 0
+ integrator2
vinjb2p fb2p ob2p dc 0 ac 0
vinjb2n fb2n ob2n dc 0 ac 0
iinjb2p 0 ob2p dc 0 ac 0
iinjb2n 0 ob2n dc 0 ac 0
xadcp_b fb2p adc_b cap_cmim w=25.8e-6 l=25.8e-6 m=1
xadcn_b fb2n adc_b cap_cmim w=25.8e-6 l=25.8e-6 m=1

* the summing nodes of an amplifying integrator see only capacitors, gates and off switches, so
* each is tied through 10 H, a DC path that the loop cannot see above 100 kHz. A 10 Mohm tie lost
* against the off-switch leakage and left the pair 76 mV high at tt. Each tie's level is the reset
* level, 0.32 VDD, plus half the differential output of the far side, as CI pairs them (sum_p with
* outn): a DC servo that holds the output differential near the input offset, where a tie to one
* level alone let a mismatched OTA rail its held outputs
vsum sum_dc 0 {0.32*vdd}
bta1p tie_a1p 0 v = v(sum_dc) + 0.5*(v(oa1n) - v(oa1p))
bta1n tie_a1n 0 v = v(sum_dc) + 0.5*(v(oa1p) - v(oa1n))
btb2p tie_b2p 0 v = v(sum_dc) + 0.5*(v(ob2n) - v(ob2p) + v(swing))
btb2n tie_b2n 0 v = v(sum_dc) + 0.5*(v(ob2p) - v(ob2n) - v(swing))

* the servo's differential target for integrator 2's held outputs, 0 for the loops; at 0.4 V
* outn sits at the low end of the full-scale swing
vswing swing 0 0
lsa1p sa1p tie_a1p 10
lsa1n sa1n tie_a1n 10
lsb2p sb2p tie_b2p 10
lsb2n sb2n tie_b2n 10

* the floating CI plate of each resetting integrator has no DC path, so every node gets
* 1e12 ohm to ground; without it the operating point fell back to a transient one. The slow
* common-mode path needs more Newton iterations than the default 100, and a transient operating
* point leaves the 10 H ties short of their levels
.option method=gear reltol=1e-4 rshunt=1e12 itl1=1000

.control
set num_threads=1
set norefvalue
save fa1p fa1n oa1p oa1n fa2p fa2n oa2p oa2n fb1p fb1n ob1p ob1n fb2p fb2n ob2p ob2n
+ vinja1p#branch vinja1n#branch vinja2p#branch vinja2n#branch
+ vinjb1p#branch vinjb1n#branch vinjb2p#branch vinjb2n#branch
+ sa1p sa1n sa2p sa2n sb1p sb1n sb2p sb2n
+ vdd

* the held levels against the ones that the filter's phases set: output common mode at the
* CMFB's target of the phase (0.375 VDD amplifying, 0.32 VDD resetting), output differential at
* zero, summing common mode at the reset level
op
let shift = 0
foreach index 1 2 3 4
  if $index = 1
    set loop = int1_amplify
    set state = a1
    let target = 0.375*v(vdd)
  end
  if $index = 2
    set loop = int2_reset
    set state = a2
    let target = 0.32*v(vdd)
  end
  if $index = 3
    set loop = int1_reset
    set state = b1
    let target = 0.32*v(vdd)
  end
  if $index = 4
    set loop = int2_amplify
    set state = b2
    let target = 0.375*v(vdd)
  end
  let out_cm = 1e3*(0.5*(v(o{$state}p) + v(o{$state}n)) - target)
  let out_dm = 1e3*(v(o{$state}p) - v(o{$state}n))
  let sum_cm = 1e3*(0.5*(v(s{$state}p) + v(s{$state}n)) - 0.32*v(vdd))
  let sum_dm = 1e3*(v(s{$state}p) - v(s{$state}n))
  echo "{$loop}_out_cm_mv = $&out_cm"
  echo "{$loop}_out_dm_mv = $&out_dm"
  echo "{$loop}_sum_cm_mv = $&sum_cm"
  echo "{$loop}_sum_dm_mv = $&sum_dm"
  let shift = max(shift, max(abs(out_cm), abs(out_dm)))
  let shift = max(shift, abs(sum_cm))
end
echo "held_shift_mv = $&shift"

* differential injection is antiphase on the two outputs, common mode in phase
foreach index 1 2 3 4
  if $index = 1
    set loop = int1_amplify
    set probe = a1
  end
  if $index = 2
    set loop = int2_reset
    set probe = a2
  end
  if $index = 3
    set loop = int1_reset
    set probe = b1
  end
  if $index = 4
    set loop = int2_amplify
    set probe = b2
  end
  foreach sign -1 1
    if $sign < 0
      set suffix = ""
      alter @vinj{$probe}n[acphase] = 180
      alter @iinj{$probe}n[acphase] = 180
    else
      set suffix = "_cm"
      alter @vinj{$probe}n[acphase] = 0
      alter @iinj{$probe}n[acphase] = 0
    end

    alter @vinj{$probe}p[acmag] = 1
    alter @vinj{$probe}n[acmag] = 1
    ac dec 40 100k 2G
    let tv = -(v(o{$probe}p) + $sign*v(o{$probe}n))/(v(f{$probe}p) + $sign*v(f{$probe}n))
    set voltage_run = $curplot
    alter @vinj{$probe}p[acmag] = 0
    alter @vinj{$probe}n[acmag] = 0

    alter @iinj{$probe}p[acmag] = 1
    alter @iinj{$probe}n[acmag] = 1
    ac dec 40 100k 2G
    let iload = -(i(vinj{$probe}p) + $sign*i(vinj{$probe}n))
    let ti = (2 - iload)/iload
    alter @iinj{$probe}p[acmag] = 0
    alter @iinj{$probe}n[acmag] = 0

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
    let dc_db = gain_db[0]
    let dc_phase = phase_deg[0]
    echo "{$loop}{$suffix}_pm_deg = $&pm"
    echo "{$loop}{$suffix}_ugf_mhz = $&ugf_mhz"
    echo "note: {$loop}{$suffix} loop gain at 100 kHz $&dc_db dB, phase $&dc_phase deg"
  end
end

* integrator 2's second stage at the low end of the full-scale swing: the driver of outn against
* the kit's saturation voltage, and its gain against the middle of the swing
let gain_mid = @n.xint2_b.xota.xm14.nsg13_lv_nmos[gm]/@n.xint2_b.xota.xm14.nsg13_lv_nmos[gds]
set gain_mid = "$&gain_mid"
alter vswing dc = 0.4
op
let swing_dm = 1e3*(v(ob2p) - v(ob2n))
let spare = 1e3*(@n.xint2_b.xota.xm14.nsg13_lv_nmos[vds] - @n.xint2_b.xota.xm14.nsg13_lv_nmos[vdss])
let gain_low = @n.xint2_b.xota.xm14.nsg13_lv_nmos[gm]/@n.xint2_b.xota.xm14.nsg13_lv_nmos[gds]
let gain_ratio = gain_low/$gain_mid
echo "int2_swing_dm_mv = $&swing_dm"
echo "int2_swing_low_spare_mv = $&spare"
echo "int2_swing_low_gain_ratio = $&gain_ratio"
.endc
.end
