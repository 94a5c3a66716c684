hokfilt model step: settling at the sampling instants and the summing-node levels
.include ../../spice/hokfilt.spice
.include ../adc_load.spice
.include ../solved_start.spice

.param period=100n
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {period/2} 200p 200p {period/2-0.2n} {period})
vclear clear 0 pulse(0 {vdd} {period/2+2n} 200p 200p {period/2-5n} {period})
vref ref 0 {0.25*vdd}

* full-scale differential step while the 6th input sample is tracked
vsigp sigp 0 pwl(0 {0.5*vdd-0.2} {5*period} {0.5*vdd-0.2} {5*period+1n} {0.5*vdd+0.2})
vsign sign 0 pwl(0 {0.5*vdd+0.2} {5*period} {0.5*vdd+0.2} {5*period+1n} {0.5*vdd-0.2})
rsp sigp inp 1k
rsn sign inn 1k
* each input pin's own load: the driving stage's output, its pad and its wire
cinp inp 0 200f
cinn inn 0 200f

xdut vdd 0 inp inn outp outn clk sample hokfilt
xadcp outp sample clear ref 0 adc_load
xadcn outn sample clear ref 0 adc_load

* reltol 1e-4: at 5e-4 the step error of integrator 1 at slow moves from -0.34 to -0.42%
.option reltol=1e-4 method=gear
.save v(sample) v(outp) v(outn) v(xdut.phi1e) v(xdut.v1p) v(xdut.v1n) v(xdut.phi2e) v(xdut.sum1p) v(xdut.sum1n) v(xdut.sum2p) v(xdut.sum2n)
.control
set num_threads=1
set norefvalue
set wr_singlescale
set wr_vecnames
tran 5n 0.9u
wrdata settling.txt v(sample) v(outp) v(outn) v(xdut.phi1e) v(xdut.v1p) v(xdut.v1n) v(xdut.phi2e) v(xdut.sum1p) v(xdut.sum1n) v(xdut.sum2p) v(xdut.sum2n)

* the same step with 200 ns phases is the settled reference
alterparam period=400n
reset
tran 20n 3.6u
wrdata settling_reference.txt v(sample) v(outp) v(outn) v(xdut.phi1e) v(xdut.v1p) v(xdut.v1n) v(xdut.phi2e) v(xdut.sum1p) v(xdut.sum1n) v(xdut.sum2p) v(xdut.sum2n)
.endc
.end
