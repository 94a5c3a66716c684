hokfilt output offset
.include ../spice/hokfilt.spice
.include adc_load.spice
.include solved_start.spice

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

* reltol 1e-3: with the injection latch gone no run stops, and each sample moves by at most
* 15 uV against 5e-4 at 27% less CPU time
.option reltol=1e-3 method=gear
.save v(sample) v(outp) v(outn)
.control
set num_threads=1
set norefvalue
set wr_singlescale
set wr_vecnames
tran 5n 1.45u
wrdata offset.txt v(sample) v(outp) v(outn)
.endc
.end
