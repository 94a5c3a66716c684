hokfilt tone distortion, gain and supply current
.include ../spice/hokfilt.spice
.include adc_load.spice
.include solved_start.spice

vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 50n 200p 200p 49.8n 100n)
vclear clear 0 pulse(0 {vdd} 52n 200p 200p 45n 100n)
vref ref 0 {0.25*vdd}

* 0.8 Vpp differential at fs/64, common mode 0.5 VDD plus incm
.param incm=0
vsigp sigp 0 sin({0.5*vdd+incm} 0.2 156.25k 0 0 0)
vsign sign 0 sin({0.5*vdd+incm} -0.2 156.25k 0 0 0)
rsp sigp inp 1k
rsn sign inn 1k
* each input pin's own load: the driving stage's output, its pad and its wire
cinp inp 0 200f
cinn inn 0 200f

xdut vdd 0 inp inn outp outn clk sample hokfilt
xadcp outp sample clear ref 0 adc_load
xadcn outn sample clear ref 0 adc_load

* reltol 1e-4: at 1e-3 THD moves by up to 5.8 dB (slow, -40 C)
.option reltol=1e-4 method=gear
.save v(sample) v(outp) v(outn) v(sigp) v(sign) i(vdd)
.control
set num_threads=1
set norefvalue
set wr_singlescale
set wr_vecnames
tran 5n 16.05u
wrdata thd.txt v(sample) v(outp) v(outn) v(sigp) v(sign)

* 128 whole cycles after the 32 settling ones
meas tran supply avg i(vdd) from=3.25u to=16.05u
let idd = -1000*supply
echo "idd_ma = $&idd"
.endc
.end
