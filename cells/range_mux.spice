* Range mux

.subckt range_mux WIDE NARROW OUT RANGE RANGE_B VDD VSS
* wide tap, on while RANGE is low
xwide_n WIDE RANGE_B OUT VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xwide_p WIDE RANGE OUT VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* narrow tap, on while RANGE is high
xnarrow_n NARROW RANGE OUT VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnarrow_p NARROW RANGE_B OUT VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends range_mux
