Blotherm RANGE toggle bench
.include quantizer.spice

* KLU takes the same time points as the default solver, about a fifth faster
.options klu

* steady input half an LSB of the 0.6 V range above the middle threshold
* Every comparator is then at least 18.75 mV from its threshold on either range.
.param period=4n common=1.2 input={0.6/32}
.param observed=20
.param narrow_edge=26n wide_edge={narrow_edge + observed*period}
.param stop={wide_edge + (observed - 1)*period + 200p}
.csparam high={vdd}
.csparam toggle_stop={stop}

* supplies, references and bias
vdd vdd 0 {vdd}
vreft reft_source 0 {1.50 + 0}
rreft reft_source vreft 10
vrefb refb_source 0 {0.90 + 0}
rrefb refb_source vrefb 10
ibias vdd ibias 10u
rbias_source vdd ibias 10meg

* RANGE through 1 kohm, raised then lowered 150 ps before a sampling edge
* That edge counts as the first after the change, so the count is taken at its worst phase.
* vrange_hold sets RANGE for the operating points of the rest values.
vrange_hold range_hold 0 0
vrange range_source range_hold pwl(0 0 {narrow_edge - 150p} 0 {narrow_edge - 100p} {vdd} {wide_edge - 150p} {vdd} {wide_edge - 100p} 0)
rrange range_source range 1k

* clock, low until 2 ns, so the operating points are the rest state
vclk clk_source 0 pulse(0 {vdd} 2n 50p 50p 1.95n {period})
rclk clk_source clk 50

* steady differential input through 100 ohm each side
vinp inp_source 0 {common + input/2}
rinp inp_source vinp 100
vinn inn_source 0 {common - input/2}
rinn inn_source vinn 100

* quantizer, each rail loaded by the encoder input
xcore vdd 0 vinp vinn vreft vrefb ibias range clk t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 blotherm
.include encoder_load.spice
.include range_toggle_taps.spice
.end
