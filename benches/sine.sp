Blotherm sine bench
.include quantizer.spice
.include encoder_cosim.spice
.include encoder_load.spice

* KLU takes the same time points as the default solver, about a fifth faster
.options klu

.param fullscale=1.2
.include sine_stimulus.spice

* ideal supply
vdd vdd 0 {vdd}

* quantizer
xcore vdd 0 vinp vinn vreft vrefb ibias range clk t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 blotherm

.control
set num_threads=1
save v(d0) v(d1) v(d2) v(d3) v(strobe)
tran 50p 413n
wrdata sine_codes.txt v(d3) v(d2) v(d1) v(d0) v(strobe)
.endc
.end
