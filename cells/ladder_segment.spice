* Ladder segment

.subckt ladder_segment LO MID HI VSS
* 200 ohm each at 2.85 um, heads included, res_high_po/tt w 2.85 l 0.5 (200.2 ohm)
xlower LO MID VSS sky130_fd_pr__res_high_po w=2.85 l=0.5
xupper MID HI VSS sky130_fd_pr__res_high_po w=2.85 l=0.5
.ends ladder_segment
