Blotherm power bench
.include quantizer.spice
.include $ROOT/build/encoder/encoder_cells.spice

* KLU takes the same time points as the default solver, about a fifth faster
.options klu

* full-scale 117.5 MHz sine on the 1.2 V range, 20 cycles measured
.param fullscale=1.2
.param amplitude={fullscale/2}
.param frequency=117.5meg period=4n first_edge=10n
.param common=1.2

* supplies, references and bias, the bias drawn from VDD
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

* differential sine through 100 ohm each side
vinp inp_source 0 sin({common} {amplitude/2} {frequency})
rinp inp_source vinp 100
vinn inn_source 0 sin({common} {-amplitude/2} {frequency})
rinn inn_source vinn 100

* quantizer and the synthesised encoder as kit cells, 20 fF on each D
xcore vdd 0 vinp vinn vreft vrefb ibias range clk t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 blotherm
xencoder t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 d0 d1 d2 d3 vdd 0 encoder_cells
cd0 d0 0 20f
cd1 d1 0 20f
cd2 d2 0 20f
cd3 d3 0 20f

.control
set num_threads=1
save v(vdd) i(vdd) i(vreft)
tran 10p 96n
wrdata power_supplies.txt v(vdd) i(vdd) v(vdd) i(vreft)
.endc
.end
