* Comparator slice

.subckt slice VINP VINN REFP_WIDE REFP_NARROW REFN_WIDE REFN_NARROW LAD_LO LAD_MID LAD_HI RANGE RANGE_B NBIAS CLK Q QB VDD VSS
* reference selection
xmux_p REFP_WIDE REFP_NARROW REFP RANGE RANGE_B VDD VSS range_mux
xmux_n REFN_WIDE REFN_NARROW REFN RANGE RANGE_B VDD VSS range_mux

* reference decoupling, 0.81 pF a side at 2 fF/um2
* The input's swing reaches the reference gates through the preamp's tails. These capacitors hold
* each reference, so the shared ladder need not settle that charge within the period. MIM plates
* have no channel in series, which a 10 um gate had (about 1 kohm at the lowest taps at ss_cold).
xdecouple_p REFP VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xdecouple_n REFN VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* comparator
xpre VINP VINN REFP REFN OUTP OUTN NBIAS VDD VSS preamp
xlatch OUTP OUTN CLK Q QB VDD VSS strongarm

* two ladder segments under the slice
xladder LAD_LO LAD_MID LAD_HI VSS ladder_segment
.ends slice
