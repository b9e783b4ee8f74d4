Input capacitance of each side of the core at the sine's frequency
.include ../quantizer.spice

* Each input pin is driven alone by an ideal AC source at the common mode, the other held there, with
* the clock low (latches in reset) and the references at rest: C = Im(I) / (2 pi f).
.param common=1.2 fullscale=0.6 frequency=117.5e6

vdd vdd 0 {vdd}
vreft reft_source 0 1.50
rreft reft_source vreft 10
vrefb refb_source 0 0.90
rrefb refb_source vrefb 10
ibias vdd ibias 10u
rbias_source vdd ibias 10meg
vrange range 0 {vdd}
vclk clk 0 0
vinp vinp 0 dc {common} ac 1
vinn vinn 0 dc {common} ac 0

xcore vdd 0 vinp vinn vreft vrefb ibias range clk t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 blotherm
.include ../encoder_load.spice

.control
set num_threads=1
ac lin 1 117.5e6 117.5e6
let input_cap_p_ff = -imag(i(vinp)) / (2 * pi * 117.5e6) * 1e15
print input_cap_p_ff
alter vinp ac = 0
alter vinn ac = 1
ac lin 1 117.5e6 117.5e6
let input_cap_n_ff = -imag(i(vinn)) / (2 * pi * 117.5e6) * 1e15
print input_cap_n_ff
.endc
.end
