Preamplifier gain and pole with the latch in reset
.include ../quantizer.spice

* comparator 1 at its threshold on the 1.2 V range, the worst headroom
vdd vdd 0 {vdd}
ibias vdd nbias 40u
xmirror nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
vinp inp 0 dc {0.9375 + 0} ac 0.5
vinn inn 0 dc {1.4625 + 0} ac -0.5
vrefp refp 0 {0.9375 + 0}
vrefn refn 0 {1.4625 + 0}
vclk clk 0 0
xpre inp inn refp refn outp outn nbias vdd 0 preamp
xlatch outp outn clk q qb vdd 0 strongarm

.control
set num_threads=1
op
print v(outp) v(outn) v(xpre.tail1) v(xpre.tail2)
ac dec 50 1meg 10g
let gain = abs(v(outp) - v(outn))
meas ac gain_dc find gain at=1meg
let corner_gain = gain_dc / sqrt(2)
meas ac pole_hz when gain=corner_gain
.endc
.end
