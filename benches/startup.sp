hokfilt start-up with the clock running
.include ../spice/hokfilt.spice
.include adc_load.spice

.param ramp_us=1
vdd vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
* the clock and the ADC's clear come from stages on the same ramping supply, so their high level
* follows it: unit pulses scaled by v(vdd)
vclku clku 0 pulse(0 1 50n 200p 200p 49.8n 100n)
vclearu clearu 0 pulse(0 1 52n 200p 200p 45n 100n)
bclk clk 0 v = v(clku)*v(vdd)
bclear clear 0 v = v(clearu)*v(vdd)
vref ref 0 pwl(0 0 {ramp_us*1u} {0.25*vdd})
vsigp sigp 0 pwl(0 0 {ramp_us*1u} {0.5*vdd})
vsign sign 0 pwl(0 0 {ramp_us*1u} {0.5*vdd})
rsp sigp inp 1k
rsn sign inn 1k
* each input pin's own load: the driving stage's output, its pad and its wire
cinp inp 0 200f
cinn inn 0 200f

xdut vdd 0 inp inn outp outn clk sample hokfilt
xadcp outp sample clear ref 0 adc_load
xadcn outn sample clear ref 0 adc_load

* reltol 1e-3: every start-up time is that of 5e-4 to 0.1 ns, at 45% less CPU time
.option reltol=1e-3 method=gear
.save v(vdd) v(sample) v(outp) v(outn) v(xdut.xbias.nres)
* the record ends 4 us after the supply reaches 1.08 V, a third longer than the rows' 3 us
.tran 5n {ramp_us*1u*1.08/vdd + 4u} uic
.control
set num_threads=1
set norefvalue
set wr_singlescale
set wr_vecnames
run
wrdata startup.txt v(vdd) v(sample) v(outp) v(outn) v(xdut.xbias.nres)
.endc
.end
