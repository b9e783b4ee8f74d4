Blotherm latency bench
.include quantizer.spice

* slices 1, 8 and 15, six cycles each at 8 mV overdrive of alternating sign
.param fullscale=1.2
.param lsb={fullscale/16}
.param period=4n first_edge=10n overdrive=8m common=1.2
.param level1={(1 - 8)*lsb} level8={(8 - 8)*lsb} level15={(15 - 8)*lsb}
.param change8={first_edge + 6*period - period/2} change15={first_edge + 12*period - period/2}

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

* threshold level plus overdrive, both moved at falling edges
vlevel_p level_p 0 pwl(0 {common + level1/2} {change8} {common + level1/2} {change8 + 100p} {common + level8/2} {change15} {common + level8/2} {change15 + 100p} {common + level15/2})
vdrive_p inp_source level_p pulse({overdrive/2} {-overdrive/2} {first_edge + period/2} 100p 100p {period - 100p} {2*period})
rinp inp_source vinp 100
vlevel_n level_n 0 pwl(0 {common - level1/2} {change8} {common - level1/2} {change8 + 100p} {common - level8/2} {change15} {common - level8/2} {change15 + 100p} {common - level15/2})
vdrive_n inn_source level_n pulse({-overdrive/2} {overdrive/2} {first_edge + period/2} 100p 100p {period - 100p} {2*period})
rinn inn_source vinn 100

* quantizer, each rail loaded by the encoder input
xcore vdd 0 vinp vinn vreft vrefb ibias range clk t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 blotherm
.include encoder_load.spice

.control
set num_threads=1
save v(clk) v(t1) v(tb1) v(t8) v(tb8) v(t15) v(tb15)
tran 5p 83n
wrdata latency_rails.txt v(clk) v(t1) v(tb1) v(t8) v(tb8) v(t15) v(tb15)
.endc
.end
