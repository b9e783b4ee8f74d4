Operating point of comparator 1 at its threshold
.include ../quantizer.spice

* whole core, clock low, input at comparator 1's threshold on the 1.2 V range
vdd vdd 0 {vdd}
vreft reft_source 0 {1.50 + 0}
rreft reft_source vreft 10
vrefb refb_source 0 {0.90 + 0}
rrefb refb_source vrefb 10
ibias vdd ibias 10u
vrange range 0 0
vclk clk 0 0
vinp vinp 0 {1.2 - 0.2625}
vinn vinn 0 {1.2 + 0.2625}
xcore vdd 0 vinp vinn vreft vrefb ibias range clk t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 blotherm

.control
set num_threads=1
op
let tail1_vds = v(xcore.xslice1.xpre.tail1)
let tail2_vds = v(xcore.xslice1.xpre.tail2)
let tail1_vdsat = @m.xcore.xslice1.xpre.xtail1.msky130_fd_pr__nfet_01v8[vdsat]
let tail2_vdsat = @m.xcore.xslice1.xpre.xtail2.msky130_fd_pr__nfet_01v8[vdsat]
let tail1_ua = 1e6 * @m.xcore.xslice1.xpre.xtail1.msky130_fd_pr__nfet_01v8[id]
let tail2_ua = 1e6 * @m.xcore.xslice1.xpre.xtail2.msky130_fd_pr__nfet_01v8[id]
let tail1_margin = tail1_vds - tail1_vdsat
let tail2_margin = tail2_vds - tail2_vdsat
let load_drop = vdd - v(xcore.xslice1.outp)
print tail1_vds tail1_vdsat tail1_margin tail1_ua tail2_vds tail2_vdsat tail2_margin tail2_ua
.endc
.end
