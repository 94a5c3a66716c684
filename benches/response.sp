hokfilt sampled impulse response
.include ../spice/hokfilt.spice
.include adc_load.spice
.include solved_start.spice

.param amplitude=0.2
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 50n 200p 200p 49.8n 100n)
vclear clear 0 pulse(0 {vdd} 52n 200p 200p 45n 100n)
vref ref 0 {0.25*vdd}

* one-period differential pulse over the 11th input sample
vsigp sigp 0 pulse({0.5*vdd} {0.5*vdd+amplitude} 1u 1n 1n 99n 1)
vsign sign 0 pulse({0.5*vdd} {0.5*vdd-amplitude} 1u 1n 1n 99n 1)
rsp sigp inp 1k
rsn sign inn 1k
* each input pin's own load: the driving stage's output, its pad and its wire
cinp inp 0 200f
cinn inn 0 200f

xdut vdd 0 inp inn outp outn clk sample hokfilt
xadcp outp sample clear ref 0 adc_load
xadcn outn sample clear ref 0 adc_load

* reltol 1e-4: at 5e-4 the -3 dB frequency at slow falls 2.3 kHz, at 1e-3 3.2 kHz
.option reltol=1e-4 method=gear
.save v(sample) v(outp) v(outn) v(sigp) v(sign)
.control
set num_threads=1
set norefvalue
set wr_singlescale
set wr_vecnames
tran 5n 5.2u
wrdata response.txt v(sample) v(outp) v(outn) v(sigp) v(sign)
.endc
.end
