hokfilt start from both OTA outputs forced high
.include ../adc_load.spice

vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 50n 200p 200p 49.8n 100n)
vclear clear 0 pulse(0 {vdd} 52n 200p 200p 45n 100n)
vref ref 0 {0.25*vdd}
vsigp sigp 0 {0.5*vdd}
vsign sign 0 {0.5*vdd}
rsp sigp inp 1k
rsn sign inn 1k

xdut vdd 0 inp inn outp outn clk sample hokfilt
xadcp outp sample clear ref 0 adc_load
xadcn outn sample clear ref 0 adc_load

* held at vdd for the operating point, released at the start of the transient
.ic v(outp)={vdd} v(outn)={vdd} v(xdut.v1p)={vdd} v(xdut.v1n)={vdd}

.option method=gear reltol=1e-4
.save v(sample) v(outp) v(outn) v(xdut.phi1e) v(xdut.v1p) v(xdut.v1n)
.control
set num_threads=1
set norefvalue
set wr_singlescale
set wr_vecnames
tran 0.5n 4u
wrdata forced_start.txt v(sample) v(outp) v(outn) v(xdut.phi1e) v(xdut.v1p) v(xdut.v1n)
.endc
.end
