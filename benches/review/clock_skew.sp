Clock tree insertion delay and skew with the latch loads, on the wire loads estimated before the core was drawn
.include ../quantizer.spice
.include clock_tree_estimate.spice

* each leaf drives a StrongARM behind its own preamplifier, 18.75 mV from threshold
* The preamplifiers set the latch inputs to their real common mode at every corner.
.param period=4n common=1.2 input={0.6/32}
.csparam high={vdd}

* supplies and the bias master of the core, 10 uA into a quarter of a tail
vdd vdd 0 {vdd}
ibias vdd nbias 10u
xbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clock, 50 ps edges through 50 ohm
vclk clk_source 0 pulse(0 {vdd} 2n 50p 50p 1.95n {period})
rclk clk_source clk 50

* preamplifier inputs and references at the middle threshold
vinp inp 0 {common + input/2}
vinn inn 0 {common - input/2}
vref ref 0 {common}

* tree and latches
xtree clk ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 vdd 0 clock_tree_estimate
xpre0 inp inn ref ref outp0 outn0 nbias vdd 0 preamp
xlatch0 outp0 outn0 ck0 q0 qb0 vdd 0 strongarm
xpre1 inp inn ref ref outp1 outn1 nbias vdd 0 preamp
xlatch1 outp1 outn1 ck1 q1 qb1 vdd 0 strongarm
xpre2 inp inn ref ref outp2 outn2 nbias vdd 0 preamp
xlatch2 outp2 outn2 ck2 q2 qb2 vdd 0 strongarm
xpre3 inp inn ref ref outp3 outn3 nbias vdd 0 preamp
xlatch3 outp3 outn3 ck3 q3 qb3 vdd 0 strongarm
xpre4 inp inn ref ref outp4 outn4 nbias vdd 0 preamp
xlatch4 outp4 outn4 ck4 q4 qb4 vdd 0 strongarm
xpre5 inp inn ref ref outp5 outn5 nbias vdd 0 preamp
xlatch5 outp5 outn5 ck5 q5 qb5 vdd 0 strongarm
xpre6 inp inn ref ref outp6 outn6 nbias vdd 0 preamp
xlatch6 outp6 outn6 ck6 q6 qb6 vdd 0 strongarm
xpre7 inp inn ref ref outp7 outn7 nbias vdd 0 preamp
xlatch7 outp7 outn7 ck7 q7 qb7 vdd 0 strongarm
xpre8 inp inn ref ref outp8 outn8 nbias vdd 0 preamp
xlatch8 outp8 outn8 ck8 q8 qb8 vdd 0 strongarm
xpre9 inp inn ref ref outp9 outn9 nbias vdd 0 preamp
xlatch9 outp9 outn9 ck9 q9 qb9 vdd 0 strongarm
xpre10 inp inn ref ref outp10 outn10 nbias vdd 0 preamp
xlatch10 outp10 outn10 ck10 q10 qb10 vdd 0 strongarm
xpre11 inp inn ref ref outp11 outn11 nbias vdd 0 preamp
xlatch11 outp11 outn11 ck11 q11 qb11 vdd 0 strongarm
xpre12 inp inn ref ref outp12 outn12 nbias vdd 0 preamp
xlatch12 outp12 outn12 ck12 q12 qb12 vdd 0 strongarm
xpre13 inp inn ref ref outp13 outn13 nbias vdd 0 preamp
xlatch13 outp13 outn13 ck13 q13 qb13 vdd 0 strongarm
xpre14 inp inn ref ref outp14 outn14 nbias vdd 0 preamp
xlatch14 outp14 outn14 ck14 q14 qb14 vdd 0 strongarm
xpre15 inp inn ref ref outp15 outn15 nbias vdd 0 preamp
xlatch15 outp15 outn15 ck15 q15 qb15 vdd 0 strongarm

.control
set num_threads=1
save v(clk) v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7) v(ck8) v(ck9) v(ck10) v(ck11) v(ck12) v(ck13) v(ck14) v(ck15)
tran 2p 11n
let half = high / 2

* third rising edge, from the CLK pin to each leaf at half the supply
foreach leaf 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran leaf$leaf trig v(clk) val=$&half rise=3 targ v(ck$leaf) val=$&half rise=3
end
compose delays values $&leaf0 $&leaf1 $&leaf2 $&leaf3 $&leaf4 $&leaf5 $&leaf6 $&leaf7 $&leaf8 $&leaf9 $&leaf10 $&leaf11 $&leaf12 $&leaf13 $&leaf14 $&leaf15
let insertion_ns = vecmax(delays) * 1e9
let insertion_min_ns = vecmin(delays) * 1e9
let skew_ps = (vecmax(delays) - vecmin(delays)) * 1e12
print insertion_ns insertion_min_ns skew_ps
.endc
.end
