* Range mux

.subckt range_mux WIDE NARROW OUT RANGE RANGE_B VDD VSS
* lvt gates keep the switch on at 0.9 V and ss_cold, nfet_01v8_lvt/L0.5 and pfet_01v8_lvt/L0.35
* wide tap, on while RANGE is low
xwide_n WIDE RANGE_B OUT VSS sky130_fd_pr__nfet_01v8_lvt w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58
xwide_p WIDE RANGE OUT VDD sky130_fd_pr__pfet_01v8_lvt w=11 l=0.35 ad=3.19 as=3.19 pd=22.58 ps=22.58

* narrow tap, on while RANGE is high
xnarrow_n NARROW RANGE OUT VSS sky130_fd_pr__nfet_01v8_lvt w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58
xnarrow_p NARROW RANGE_B OUT VDD sky130_fd_pr__pfet_01v8_lvt w=11 l=0.35 ad=3.19 as=3.19 pd=22.58 ps=22.58
.ends range_mux
