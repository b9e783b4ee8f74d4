Clock tree insertion delay and skew of the drawn core, extracted
.include ../quantizer.spice

* KLU takes the same time points as the default solver, about a fifth faster
.options klu

* Every latch clock of a group of four is one net of the drawn tree, its branch's; capacitance-only
* extraction holds no wire resistance, so the skew within a group is not resolved here.
.param period=4n common=1.2 fullscale=0.6 input={0.6/32}
.csparam high={vdd}

* supplies, references and bias as in the kickback bench
vdd vdd 0 {vdd}
vreft reft_source 0 1.50
rreft reft_source vreft 10
vrefb refb_source 0 0.90
rrefb refb_source vrefb 10
ibias vdd ibias 10u
rbias_source vdd ibias 10meg
vrange range_source 0 {vdd}
rrange range_source range 1k

* clock, 50 ps edges through 50 ohm; the input half an LSB above the middle threshold
vclk clk_source 0 pulse(0 {vdd} 2n 50p 50p 1.95n {period})
rclk clk_source clk 50
vinp inp_source 0 {common + input/2}
rinp inp_source vinp 100
vinn inn_source 0 {common - input/2}
rinn inn_source vinn 100

xcore vdd 0 vinp vinn vreft vrefb ibias range clk t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 blotherm
.include ../encoder_load.spice

.control
set num_threads=1
save v(clk) v(xcore.branch0) v(xcore.branch1) v(xcore.branch2) v(xcore.branch3)
tran 2p 11n
let half = high / 2

* third rising edge, from the CLK pin to each branch's latch clocks at half the supply
foreach leaf 0 1 2 3
  meas tran leaf$leaf trig v(clk) val=$&half rise=3 targ v(xcore.branch$leaf) val=$&half rise=3
end
compose delays values $&leaf0 $&leaf1 $&leaf2 $&leaf3
let insertion_ns = vecmax(delays) * 1e9
let insertion_min_ns = vecmin(delays) * 1e9
let skew_ps = (vecmax(delays) - vecmin(delays)) * 1e12
print insertion_ns insertion_min_ns skew_ps
.endc
.end
