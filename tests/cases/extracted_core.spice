* A small core in the form of Magic's flat extraction, written for the tests of benches/thresholds.py:
* comparators 1 and 2 each reduced to an input pair, a tail and a latch output device, with one
* ladder resistor each and wiring capacitance between nets of both slices, the inputs and the ladder.
.subckt blotherm VDD VSS VINP VINN VREFT VREFB IBIAS RANGE CLK T1 T2 TB1 TB2
X0 xslice1_outn VINP xslice1_xpre_tail1 VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.42
X1 xslice1_xpre_tail2 VINN xslice1_outp VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.42
X2 xslice1_xpre_tail1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=8 l=0.5
X3 T1 xslice1_xlatch_on VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X4 xslice2_outn VINP xslice2_xpre_tail1 VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.42
X5 xslice2_xpre_tail2 VINN xslice2_outp VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.42
X6 TB2 xslice2_xlatch_op VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X7 lad3 lad2 VSS sky130_fd_pr__res_high_po_2p85 l=0.52
X8 lad5 lad4 VSS sky130_fd_pr__res_high_po_2p85 l=0.52
C0 VINP xslice1_outn 1.5e-16
C1 xslice2_outn lad4 2.1e-16
C2 xslice2_outp xslice2_outn 3.0e-16
C3 T2 VSS 4.0e-15
C4 VINP VSS 2.0e-14
.ends
