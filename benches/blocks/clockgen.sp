clockgen timing with the loads that it drives in the filter
.include ../../spice/hokfilt.spice
.include ../adc_load.spice
.include ../solved_start.spice

* the whole filter at a quiet input is the clock generator's load: every switch gate, the
* injection capacitors, the wire estimates and integrator 1's drawn wiring, and the ADC's
* sampling switches on sample
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 5n 200p 200p 49.8n 100n)
vclear clear 0 pulse(0 {vdd} 7n 200p 200p 45n 100n)
vref ref 0 {0.25*vdd}
vsigp sigp 0 {0.5*vdd}
vsign sign 0 {0.5*vdd}
rsp sigp inp 1k
rsn sign inn 1k
cinp inp 0 200f
cinn inn 0 200f

xdut vdd 0 inp inn outp outn clk sample hokfilt
xadcp outp sample clear ref 0 adc_load
xadcn outn sample clear ref 0 adc_load

.option method=gear reltol=1e-4

.control
set num_threads=1
set norefvalue
save vdd clk xdut.phi1 xdut.phi1e xdut.phi2 xdut.phi2e xdut.cinj sample
* steps of at most 100 ps away from the edges, which the step control resolves
tran 10p 330n 0 100p

let vmid = 0.5 * v(vdd)[0]
let vlo = 0.1 * v(vdd)[0]
let vhi = 0.9 * v(vdd)[0]
let vtop = v(vdd)[0] - 5m

* third cycle, clk rises at 205 ns and falls at 255 ns
meas tran t2ef when v(xdut.phi2e)=vmid fall=1 td=200n
meas tran t2f when v(xdut.phi2)=vmid fall=1 td=200n
meas tran t1r when v(xdut.phi1)=vmid rise=1 td=200n
meas tran t1er when v(xdut.phi1e)=vmid rise=1 td=200n
meas tran t1ef when v(xdut.phi1e)=vmid fall=1 td=200n
meas tran t1f when v(xdut.phi1)=vmid fall=1 td=200n
meas tran t2r when v(xdut.phi2)=vmid rise=1 td=200n
meas tran t2er when v(xdut.phi2e)=vmid rise=1 td=200n
meas tran t2e90 when v(xdut.phi2e)=vhi rise=1 td=200n
meas tran tcr when v(xdut.cinj)=vmid rise=1 td=200n
meas tran tcf when v(xdut.cinj)=vmid fall=1 td=200n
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

* 10-90% edges of every output, each from 1 ns before its mid-rail crossing: cinj's rise has a
* ripple near its top as phi1e switches the summing nodes that it couples into
let edge = 0
foreach node xdut.phi1 xdut.phi1e xdut.phi2 xdut.phi2e xdut.cinj sample
  meas tran tmr when v($node)=vmid rise=1 td=200n
  meas tran tmf when v($node)=vmid fall=1 td=200n
  let tdr = tmr - 1n
  let tdf = tmf - 1n
  meas tran tr trig v($node) val=vlo rise=1 td=$&tdr targ v($node) val=vhi rise=1 td=$&tdr
  meas tran tf trig v($node) val=vhi fall=1 td=$&tdf targ v($node) val=vlo fall=1 td=$&tdf
  let edge = max(edge, max(tr, tf) * 1e9)
end

* cinj settling to 5 mV of either rail
meas tran tch when v(xdut.cinj)=vtop rise=1 td=200n
meas tran tcl when v(xdut.cinj)=5m fall=1 td=200n
let cinj_settle = max(tch - tcr, tcl - tcf) * 1e9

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
.endc

.end
