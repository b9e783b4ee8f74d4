* Four-input preamplifier

.subckt preamp INP INN REFP REFN OUTP OUTN NBIAS VDD VSS
* pair 1 compares INP with REFP
xin_p OUTN INP TAIL1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.42 ad=5.8 as=5.8 pd=40.58 ps=40.58
xref_p OUTP REFP TAIL1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.42 ad=5.8 as=5.8 pd=40.58 ps=40.58

* pair 2 compares INN with REFN, drains crossed
xin_n OUTP INN TAIL2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.42 ad=5.8 as=5.8 pd=40.58 ps=40.58
xref_n OUTN REFN TAIL2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.42 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tails, 40 uA each from a 1:4 mirror
xtail1 TAIL1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail2 TAIL2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* loads, about 10.3 kohm
xload_p VDD OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=40
xload_n VDD OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=40
.ends preamp
