Blotherm sine bench on a package supply
.include quantizer.spice
.include encoder_cosim.spice
.include encoder_load.spice

* KLU takes the same time points as the default solver, about a fifth faster
.options klu

.param fullscale=1.2
.include sine_stimulus.spice

* supply through the package, 1 nH and 0.5 ohm in each rail
vdd vdd 0 {vdd}
lvdd vdd vdd_package 1n
rvdd vdd_package vdd_core 0.5
lvss 0 vss_package 1n
rvss vss_package vss_core 0.5

* quantizer on the package rails
xcore vdd_core vss_core vinp vinn vreft vrefb ibias range clk t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 blotherm

.control
set num_threads=1
save v(d0) v(d1) v(d2) v(d3) v(strobe) v(vdd_core) v(vss_core)
tran 50p 413n
wrdata sine_codes.txt v(d3) v(d2) v(d1) v(d0) v(strobe)
wrdata sine_supply.txt v(vdd_core) v(vss_core)
.endc
.end
