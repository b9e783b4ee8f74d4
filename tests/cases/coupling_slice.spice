* Small extracted slice for the coupling table
.subckt slice VINP VINN NBIAS CLK OUT VDD VSS
X0 OUT VINP TAIL VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.42
X1 OUT VINN TAIL VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29
+ as=1.45 ps=10.29 w=10 l=0.42
X2 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
C0 VINP NBIAS 0.5f
C1 VINN NBIAS 2e-15
C2 NBIAS VINN 1.0e-15
C3 VINP VDD 4e-15
C4 VDD VINN 0.001p
C5 VINP VSS 10f
C6 VSS VINN
+ 12f
C7 CLK VINP 0.25f
C8 VINN CLK 0.25f
C9 VINP VINN 1.5f
C10 VINP VINP 3f
C11 OUT VDD 7f
.ends slice
