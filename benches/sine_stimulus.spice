* Sine stimulus of the sine benches, on the ideal ground
* The deck sets fullscale and supplies the core.

* -0.5 dBFS at 117.5 MHz, 100 samples
.param amplitude={fullscale/2*10**(-0.5/20)}
.param frequency=117.5meg period=4n first_edge=10n
.param common=1.2

* references and bias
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

* differential sine through 100 ohm each side, starting at 0 s
vinp inp_source 0 sin({common} {amplitude/2} {frequency})
rinp inp_source vinp 100
vinn inn_source 0 sin({common} {-amplitude/2} {frequency})
rinn inn_source vinn 100

* encoder registered on the DAC strobe
xencoder strobe t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 d0 d1 d2 d3 encoder_cosim
