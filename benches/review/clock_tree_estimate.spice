* Clock tree with the wire loads estimated before the core was drawn
* Kept for the skew record beside the extracted core (benches/review/clock_skew.sp); the core uses cells/clock_tree.spice.

.subckt clock_tree_estimate CLK CK0 CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 CK11 CK12 CK13 CK14 CK15 VDD VSS
* root inverter, drives four branch gates and the trunk wire
* Sized past fan-out 4 for insertion, not power: 2/4 um root and 3/6 um branches took 301 ps at
* ss_cold with the latch clocks, these take 164 ps, and the extra 0.2 pF costs about 0.1 mW.
xroot_n ROOT CLK VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xroot_p ROOT CLK VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* trunk wire, 150 um of metal 2 estimated
ctrunk ROOT VSS 25f

* branch 0, four latch clocks
xbranch0_n BRANCH0 ROOT VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbranch0_p BRANCH0 ROOT VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
rleaf0 BRANCH0 CK0 sky130_fd_pr__res_generic_m1 w=0.14 l=40
cleaf0 CK0 VSS 6f
rleaf1 BRANCH0 CK1 sky130_fd_pr__res_generic_m1 w=0.14 l=40
cleaf1 CK1 VSS 6f
rleaf2 BRANCH0 CK2 sky130_fd_pr__res_generic_m1 w=0.14 l=40
cleaf2 CK2 VSS 6f
rleaf3 BRANCH0 CK3 sky130_fd_pr__res_generic_m1 w=0.14 l=40
cleaf3 CK3 VSS 6f

* branch 1, four latch clocks
xbranch1_n BRANCH1 ROOT VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbranch1_p BRANCH1 ROOT VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
rleaf4 BRANCH1 CK4 sky130_fd_pr__res_generic_m1 w=0.14 l=40
cleaf4 CK4 VSS 6f
rleaf5 BRANCH1 CK5 sky130_fd_pr__res_generic_m1 w=0.14 l=40
cleaf5 CK5 VSS 6f
rleaf6 BRANCH1 CK6 sky130_fd_pr__res_generic_m1 w=0.14 l=40
cleaf6 CK6 VSS 6f
rleaf7 BRANCH1 CK7 sky130_fd_pr__res_generic_m1 w=0.14 l=40
cleaf7 CK7 VSS 6f

* branch 2, four latch clocks
xbranch2_n BRANCH2 ROOT VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbranch2_p BRANCH2 ROOT VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
rleaf8 BRANCH2 CK8 sky130_fd_pr__res_generic_m1 w=0.14 l=40
cleaf8 CK8 VSS 6f
rleaf9 BRANCH2 CK9 sky130_fd_pr__res_generic_m1 w=0.14 l=40
cleaf9 CK9 VSS 6f
rleaf10 BRANCH2 CK10 sky130_fd_pr__res_generic_m1 w=0.14 l=40
cleaf10 CK10 VSS 6f
rleaf11 BRANCH2 CK11 sky130_fd_pr__res_generic_m1 w=0.14 l=40
cleaf11 CK11 VSS 6f

* branch 3, four latch clocks
xbranch3_n BRANCH3 ROOT VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbranch3_p BRANCH3 ROOT VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
rleaf12 BRANCH3 CK12 sky130_fd_pr__res_generic_m1 w=0.14 l=40
cleaf12 CK12 VSS 6f
rleaf13 BRANCH3 CK13 sky130_fd_pr__res_generic_m1 w=0.14 l=40
cleaf13 CK13 VSS 6f
rleaf14 BRANCH3 CK14 sky130_fd_pr__res_generic_m1 w=0.14 l=40
cleaf14 CK14 VSS 6f
rleaf15 BRANCH3 CK15 sky130_fd_pr__res_generic_m1 w=0.14 l=40
cleaf15 CK15 VSS 6f
.ends clock_tree_estimate
