* Ladder segment

.subckt ladder_segment LO MID HI VSS
* 202 ohm each at 2.85 um, heads included, res_high_po/tt/w2.85 (324.6 ohm/sq, 143.2 ohm of ends)
* l 0.52 is the shortest that Magic's rules pass: the generator's body is 0.16 um shorter, against 0.35 um.
xlower LO MID VSS sky130_fd_pr__res_high_po w=2.85 l=0.52
xupper MID HI VSS sky130_fd_pr__res_high_po w=2.85 l=0.52
.ends ladder_segment
