* Four-input preamplifier

.subckt preamp INP INN REFP REFN OUTP OUTN NBIAS VDD VSS
* pair 1 compares INP with REFP
* 8.4 um2 a device for the offset budget, 1.0 uA/um near nfet_01v8/tt/L0.42/gm_id=19
* junctions of two 10 um fingers on a shared drain
xin_p OUTN INP TAIL1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.42 ad=2.9 as=5.8 pd=20.58 ps=41.16
xref_p OUTP REFP TAIL1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.42 ad=2.9 as=5.8 pd=20.58 ps=41.16

* pair 2 compares INN with REFN, drains crossed
xin_n OUTP INN TAIL2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.42 ad=2.9 as=5.8 pd=20.58 ps=41.16
xref_n OUTN REFN TAIL2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.42 ad=2.9 as=5.8 pd=20.58 ps=41.16

* tails, 40 uA each from a 1:4 mirror
* 5 uA/um, nfet_01v8/tt/L0.5 between gm_id=10 and 15, keeps VDS above VDSAT at the lowest tap
xtail1 TAIL1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail2 TAIL2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* loads, 11.3 kohm from res_high_po/tt (325 ohm/sq, 278 ohm of ends), gain 4 at 0.44 V drop
xload_p VDD OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=48
xload_n VDD OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=48
.ends preamp
