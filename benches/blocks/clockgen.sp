clockgen block testbench

.option method=gear reltol=1e-4

* supplies, clockgen on its own source
vcg vdd_cg 0 {vdd}
vclk clk 0 pulse(0 {vdd} 5n 200p 200p 49.8n 100n)

xdut clk phi1 phi1e phi2 phi2e cinj sample vdd_cg 0 clockgen

* loads
xl1 phi1 0 cap_cmim w=9.95e-6 l=9.95e-6 m=1
xl1e phi1e 0 cap_cmim w=12.9e-6 l=12.9e-6 m=1
xl2 phi2 0 cap_cmim w=9.95e-6 l=9.95e-6 m=1
xl2e phi2e 0 cap_cmim w=12.9e-6 l=12.9e-6 m=1
xls sample 0 cap_cmim w=9.95e-6 l=9.95e-6 m=1
xlinjp cinj 0 cap_cmim w=19.24e-6 l=19.24e-6 m=1
xlinjn cinj 0 cap_cmim w=19.24e-6 l=19.24e-6 m=1

* injection wiring to both integrator halves
cwire cinj 0 50f

* gmin and source stepping can fail at slow, so the operating point is started
* in phase 2, where clk holds it at time zero
.nodeset v(phi1)=0 v(phi1e)=0 v(phi2)={vdd} v(phi2e)={vdd} v(sample)={vdd} v(cinj)=0

.control
set num_threads=1
set norefvalue
save vdd_cg clk phi1 phi1e phi2 phi2e cinj sample i(vcg)
tran 10p 330n

let vmid = 0.5 * v(vdd_cg)[0]
let vlo = 0.1 * v(vdd_cg)[0]
let vhi = 0.9 * v(vdd_cg)[0]
let vtop = v(vdd_cg)[0] - 5m

* third cycle, clk rises at 205 ns and falls at 255 ns
meas tran t2ef when v(phi2e)=vmid fall=1 td=200n
meas tran t2f when v(phi2)=vmid fall=1 td=200n
meas tran t1r when v(phi1)=vmid rise=1 td=200n
meas tran t1er when v(phi1e)=vmid rise=1 td=200n
meas tran t1ef when v(phi1e)=vmid fall=1 td=200n
meas tran t1f when v(phi1)=vmid fall=1 td=200n
meas tran t2r when v(phi2)=vmid rise=1 td=200n
meas tran t2er when v(phi2e)=vmid rise=1 td=200n
meas tran t2e90 when v(phi2e)=vhi rise=1 td=200n
meas tran tcr when v(cinj)=vmid rise=1 td=200n
meas tran tcf when v(cinj)=vmid fall=1 td=200n
meas tran tsr when v(sample)=vmid rise=1 td=200n
meas tran tsf when v(sample)=vmid fall=1 td=200n

let gap_a = min(t1r, t1er) - max(t2f, t2ef)
let gap_b = min(t2r, t2er) - max(t1f, t1ef)
let gap = min(gap_a, gap_b) * 1e9
let early1 = (t1f - t1ef) * 1e9
let early2 = (t2f - t2ef) * 1e9
let rise_skew = max(abs(t1er - t1r), abs(t2er - t2r)) * 1e9
let cinj_rise = (tcr - t1r) * 1e9
let cinj_fall = (tcf - t2e90) * 1e9
let sample_skew = abs(tsr - t2er) * 1e9
let sample_lead = (t2ef - tsf) * 1e9

* 10-90% edges of every output
let edge = 0
foreach node phi1 phi1e phi2 phi2e cinj sample
  meas tran tr trig v($node) val=vlo rise=1 td=200n targ v($node) val=vhi rise=1 td=200n
  meas tran tf trig v($node) val=vhi fall=1 td=200n targ v($node) val=vlo fall=1 td=200n
  let edge = max(edge, max(tr, tf) * 1e9)
end

* cinj settling to 5 mV of either rail
meas tran tch when v(cinj)=vtop rise=1 td=200n
meas tran tcl when v(cinj)=5m fall=1 td=200n
let cinj_settle = max(tch - tcr, tcl - tcf) * 1e9

* supply current over two whole cycles
meas tran iavg avg i(vcg) from=105n to=305n
let idd = -iavg * 1e6

echo "gap_ns = $&gap"
echo "early1_ns = $&early1"
echo "early2_ns = $&early2"
echo "rise_skew_ns = $&rise_skew"
echo "cinj_rise_ns = $&cinj_rise"
echo "cinj_fall_ns = $&cinj_fall"
echo "cinj_settle_ns = $&cinj_settle"
echo "sample_skew_ns = $&sample_skew"
echo "sample_lead_ns = $&sample_lead"
echo "edge_ns = $&edge"
echo "idd_ua = $&idd"
.endc

.end
