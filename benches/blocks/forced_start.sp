hokfilt start from both OTA outputs forced high
.include ../../spice/hokfilt.spice
.include ../adc_load.spice

vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 50n 200p 200p 49.8n 100n)
vclear clear 0 pulse(0 {vdd} 52n 200p 200p 45n 100n)
vref ref 0 {0.25*vdd}
vsigp sigp 0 {0.5*vdd}
vsign sign 0 {0.5*vdd}
rsp sigp inp 1k
rsn sign inn 1k
* each input pin's own load: the driving stage's output, its pad and its wire
cinp inp 0 200f
cinn inn 0 200f

xdut vdd 0 inp inn outp outn clk sample hokfilt
xadcp outp sample clear ref 0 adc_load
xadcn outn sample clear ref 0 adc_load

* every OTA output and summing node starts at vdd and every other node at zero, because no
* operating point can be solved with the outputs held there
.ic v(outp)={vdd} v(outn)={vdd} v(xdut.v1p)={vdd} v(xdut.v1n)={vdd}
.ic v(xdut.sum1p)={vdd} v(xdut.sum1n)={vdd} v(xdut.sum2p)={vdd} v(xdut.sum2n)={vdd}

* reltol 1e-3: integrator 1's recovery at slow moves by one strobe (1.20 to 1.30 us) against
* 5e-4, a tenth of its margin, at a third less CPU time
.option reltol=1e-3 method=gear
.save v(sample) v(outp) v(outn) v(xdut.phi1e) v(xdut.v1p) v(xdut.v1n)
.control
set num_threads=1
set norefvalue
set wr_singlescale
set wr_vecnames
tran 5n 4u uic
wrdata forced_start.txt v(sample) v(outp) v(outn) v(xdut.phi1e) v(xdut.v1p) v(xdut.v1n)
.endc
.end
