* Comparator slice

.subckt slice VINP VINN REFP_WIDE REFP_NARROW REFN_WIDE REFN_NARROW LAD_LO LAD_MID LAD_HI RANGE RANGE_B NBIAS CLK Q QB VDD VSS
* reference selection
xmux_p REFP_WIDE REFP_NARROW REFP RANGE RANGE_B VDD VSS range_mux
xmux_n REFN_WIDE REFN_NARROW REFN RANGE RANGE_B VDD VSS range_mux

* comparator
xpre VINP VINN REFP REFN OUTP OUTN NBIAS VDD VSS preamp
xlatch OUTP OUTN CLK Q QB VDD VSS strongarm

* two ladder segments under the slice
xladder LAD_LO LAD_MID LAD_HI VSS ladder_segment
.ends slice
