* Comparator slice

.subckt slice VINP VINN REFP_WIDE REFP_NARROW REFN_WIDE REFN_NARROW LAD_LO LAD_MID LAD_HI RANGE RANGE_B NBIAS CLK Q QB VDD VSS
* reference selection
xmux_p REFP_WIDE REFP_NARROW REFP RANGE RANGE_B VDD VSS range_mux
xmux_n REFN_WIDE REFN_NARROW REFN RANGE RANGE_B VDD VSS range_mux

* reference decoupling, about 0.8 pF a side
* The input's swing reaches the reference gates through the preamp's tails. These gate capacitors
* hold each reference, so the shared ladder need not settle that charge within the period.
xdecouple_p VSS REFP VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdecouple_n VSS REFN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* comparator
xpre VINP VINN REFP REFN OUTP OUTN NBIAS VDD VSS preamp
xlatch OUTP OUTN CLK Q QB VDD VSS strongarm

* two ladder segments under the slice
xladder LAD_LO LAD_MID LAD_HI VSS ladder_segment
.ends slice
