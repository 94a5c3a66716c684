hokfilt model transfer: DC transfer of each OTA held in its amplify phase
.include ../../spice/integrator1.spice
.include ../../spice/integrator2.spice
.include phases.spice

.param vsum1={0.32*vdd}
.param vsum2={0.32*vdd}
.param balance1=0
.param balance2=0
.param servo=-1
vdd vdd 0 {vdd}

* the floating CI plate of each resetting integrator has no DC path
.option method=gear reltol=1e-4 rshunt=1e12

* a DC point that runs out of iterations falls back to a transient operating point, which can land
* on another solution; allow more iterations per point
.option itl2=500

.control
set num_threads=1
set norefvalue
set wr_singlescale
set wr_vecnames

* the servo balances both pairs for the operating point; each sweep then runs outward from the
* balance in two halves, so that every point starts from its neighbour's solution
op
let balance1 = v(tie1p) - v(tie1n)
let balance2 = v(tie2p) - v(tie2n)
let high1 = balance1 + 5e-3
let low1 = balance1 - 5e-3
let high2 = balance2 + 5e-3
let low2 = balance2 - 5e-3
echo "balance1 = $&balance1"
echo "balance2 = $&balance2"

* vectors of the operating point go out of reach with the next analysis, so keep them as variables
set balance1 = "$&balance1"
set balance2 = "$&balance2"
set high1 = "$&high1"
set low1 = "$&low1"
set high2 = "$&high2"
set low2 = "$&low2"
alter @eservo1[gain]=0
alter @eservo2[gain]=0
alter vd1 dc = $balance1
alter vd2 dc = $balance2
dc vd1 $balance1 $high1 50u
let out1 = v(oa1p) - v(oa1n)
wrdata transfer1_up.txt out1
dc vd1 $balance1 $low1 -50u
let out1 = v(oa1p) - v(oa1n)
wrdata transfer1_down.txt out1
dc vd2 $balance2 $high2 50u
let out2 = v(ob2p) - v(ob2n)
wrdata transfer2_up.txt out2
dc vd2 $balance2 $low2 -50u
let out2 = v(ob2p) - v(ob2n)
wrdata transfer2_down.txt out2
.endc
.end
