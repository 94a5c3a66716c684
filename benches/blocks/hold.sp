S1 charge loss in one hold at full-scale plate voltage
vdd vdd 0 {vdd}
vreset reset 0 {vdd}
vhold hold 0 0
vocm ocm 0 {0.32*vdd}

* reset network closed, so each summing node sits at the reset level while CI floats
x1 sum1p sum1n hold1p hold1n ocm ocm reset hold 0 switches
xci1p hold1p ocm cap_cmim w=60.55u l=60.55u m=1
xci1n hold1n ocm cap_cmim w=60.55u l=60.55u m=1
x2 sum2p sum2n hold2p hold2n ocm ocm reset hold 0 switches
xci2p hold2p ocm cap_cmim w=38.73u l=38.73u m=1
xci2n hold2n ocm cap_cmim w=38.73u l=38.73u m=1

* low end of each floating plate at full scale, (2 VOCM_R - VOCM_A) VDD - 0.2 V, less the
* charge-sharing shift of VG2 (25 mV at 1.08 V)
.ic v(hold1p)={0.265*vdd-0.2} v(hold2p)={0.265*vdd-0.225} v(hold1n)={0.5*vdd} v(hold2n)={0.5*vdd}

.option method=gear reltol=1e-4
.save v(hold1p) v(hold2p)
.control
set num_threads=1
set norefvalue
tran 0.1n 55n
meas tran start1 find v(hold1p) at=0
meas tran end1 find v(hold1p) at=55n
meas tran start2 find v(hold2p) at=0
meas tran end2 find v(hold2p) at=55n

* loss as a share of the charge on CI at 0.2 V full scale
let loss1 = 100*abs(end1-start1)/0.2
let loss2 = 100*abs(end2-start2)/0.2
echo "int1_hold_loss_pct = $&loss1"
echo "int2_hold_loss_pct = $&loss2"
.endc
.end
