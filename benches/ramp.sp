Blotherm ramp bench
.include quantizer.spice
.include encoder_cosim.spice
.include encoder_load.spice

* KLU takes the same time points as the default solver, about a fifth faster
.options klu

* range and ramp, -9 to +9 LSB in 72 samples
.param fullscale=1.2
.param lsb={fullscale/16}
.param period=4n first_edge=10n samples=72
.param tstart={first_edge - period/2} tstop={first_edge + (samples - 0.5)*period}
.param common=1.2 start={-9*lsb} stop={9*lsb}

* supplies, references and bias
vdd vdd 0 {vdd}
vreft reft_source 0 {1.50 + 0}
rreft reft_source vreft 10
vrefb refb_source 0 {0.90 + 0}
rrefb refb_source vrefb 10
ibias vdd ibias 10u
rbias_source vdd ibias 10meg
vrange range_source 0 {fullscale < 0.9 ? vdd : 0}
rrange range_source range 1k

* clock, 50 ps edges through 50 ohm
vclk clk_source 0 pulse(0 {vdd} 2n 50p 50p 1.95n {period})
rclk clk_source clk 50

* differential ramp through 100 ohm each side
vinp inp_source 0 pwl(0 {common + start/2} {tstart} {common + start/2} {tstop} {common + stop/2})
rinp inp_source vinp 100
vinn inn_source 0 pwl(0 {common - start/2} {tstart} {common - start/2} {tstop} {common - stop/2})
rinn inn_source vinn 100

* quantizer, and the encoder registered on the DAC strobe
xcore vdd 0 vinp vinn vreft vrefb ibias range clk t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 blotherm
xencoder strobe t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 d0 d1 d2 d3 encoder_cosim

.control
set num_threads=1
save v(d0) v(d1) v(d2) v(d3) v(strobe)
tran 50p 300n
wrdata ramp_codes.txt v(d3) v(d2) v(d1) v(d0) v(strobe)
.endc
.end
