hokfilt start-up with the clock running
.include ../spice/hokfilt.spice
.include adc_load.spice

.param ramp_us=1
vdd vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
vclk clk 0 pulse(0 {vdd} 50n 200p 200p 49.8n 100n)
vclear clear 0 pulse(0 {vdd} 52n 200p 200p 45n 100n)
vref ref 0 pwl(0 0 {ramp_us*1u} {0.25*vdd})
vsigp sigp 0 pwl(0 0 {ramp_us*1u} {0.5*vdd})
vsign sign 0 pwl(0 0 {ramp_us*1u} {0.5*vdd})
rsp sigp inp 1k
rsn sign inn 1k

xdut vdd 0 inp inn outp outn clk sample hokfilt
xadcp outp sample clear ref 0 adc_load
xadcn outn sample clear ref 0 adc_load

.option reltol=1e-4 method=gear
.save v(vdd) v(sample) v(outp) v(outn) v(xdut.xbias.nres)
.tran 5n {(ramp_us+6)*1u} uic
.control
set num_threads=1
set norefvalue
set wr_singlescale
set wr_vecnames
run
wrdata startup.txt v(vdd) v(sample) v(outp) v(outn) v(xdut.xbias.nres)
.endc
.end
