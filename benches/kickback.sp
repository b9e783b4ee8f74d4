Blotherm kickback bench
.include quantizer.spice

* KLU takes the same time points as the default solver, about a fifth faster
.options klu

* input toggles between the ends of the range, so every comparator flips each cycle
.param fullscale=1.2
.param lsb={fullscale/16}
.param period=4n first_edge=10n common=1.2 swing={9*lsb}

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

* clock, low until 2 ns, so the operating point is the rest state
vclk clk_source 0 pulse(0 {vdd} 2n 50p 50p 1.95n {period})
rclk clk_source clk 50

* full-swing square input, moved at falling edges
vinp inp_source 0 pulse({common + swing/2} {common - swing/2} {first_edge + period/2} 100p 100p {period - 100p} {2*period})
rinp inp_source vinp 100
vinn inn_source 0 pulse({common - swing/2} {common + swing/2} {first_edge + period/2} 100p 100p {period - 100p} {2*period})
rinn inn_source vinn 100

xcore vdd 0 vinp vinn vreft vrefb ibias range clk t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 blotherm
.include encoder_load.spice
.include kickback_taps.spice
.end
