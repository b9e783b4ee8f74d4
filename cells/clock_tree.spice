* Clock tree: the root inverter and the four branch inverters. Its wires are drawn by layout/core.tcl,
* an H-tree whose every latch clock sees the same length of each level.

.subckt clock_tree CLK BRANCH0 BRANCH1 BRANCH2 BRANCH3 VDD VSS
* root inverter, drives four branch gates and the trunk wire
* Sized past fan-out 4 for insertion, not power: 2/4 um root and 3/6 um branches took 301 ps at
* ss_cold with the latch clocks, 6/12 and 8/16 took 164 ps on the estimated wires. The drawn leaf wires
* carry 66 fF a branch against 24 fF estimated, which slowed the latch clocks' edges until the latch's
* regeneration time constant reached 40.1 ps at ss_cold; branches of 12/24 and a root of 8/16 restore the edges.
xroot_n ROOT CLK VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xroot_p ROOT CLK VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* branch 0, four latch clocks through its leaf wires
xbranch0_n BRANCH0 ROOT VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xbranch0_p BRANCH0 ROOT VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* branch 1, four latch clocks through its leaf wires
xbranch1_n BRANCH1 ROOT VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xbranch1_p BRANCH1 ROOT VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* branch 2, four latch clocks through its leaf wires
xbranch2_n BRANCH2 ROOT VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xbranch2_p BRANCH2 ROOT VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* branch 3, four latch clocks through its leaf wires
xbranch3_n BRANCH3 ROOT VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xbranch3_p BRANCH3 ROOT VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
.ends clock_tree
