* StrongARM latch with push-pull rail drivers

.subckt strongarm INP INN CLK Q QB VDD VSS
* clocked tail and input pair
* 1.2 um2 input devices, so the latch adds about 2 mV at the input after the preamp, nfet_01v8/tt/L0.15/gm_id=10 at the decision
xtail TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_p DN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_n DP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cross-coupled pair, ON falls when INP is higher
* ON and OP hang near 0.69 V at ss_cold when the input is tiny. Standard devices are barely on there
* (nfet_01v8/ss_cold/L0.15/gm_id=10 needs 0.91 V, pfet_01v8/ss_cold/L0.15/gm_id=10 1.05 V), which gave a
* 104 ps time constant. The lvt pair (0.83 V and 0.67 V at the same entries) gives 32 ps, and 4 um keeps
* about 7 fF of drawn wiring on ON and OP from adding more than a fifth to that. The lvt pfet has no
* model under L 0.35 um.
xcross_nn ON OP DN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcross_np OP ON DP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcross_pn ON OP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcross_pp OP ON VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reset switches, all four nodes to VDD while CLK is low
xreset_on ON CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_op OP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_dn DN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_dp DP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffers, the only load on ON and OP
* Both see the same small gate whatever the rails hold, so the latch has no memory of its last
* decision. At fan-out 2 a 1 um inverter rises in 54 ps at ss_cold (inverter_delay).
xbuffer_on_n SET ON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer_on_p SET ON VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuffer_op_n RESET OP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer_op_p RESET OP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* set and reset, inverted for the pull-ups
xset_inv_n SET_B SET VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_inv_p SET_B SET VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_inv_n RESET_B RESET VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_inv_p RESET_B RESET VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* rail drivers, Q up and QB down together when SET rises
* Both rails move at once, which settles them 60 ps sooner at ss_cold than a latch whose second
* rail waits for the first. 8 um pmos drive the rail, its wire and 24 fF of encoder pins, about 5x the
* FO4 inverter of inverter_delay.
xq_up Q SET_B VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xq_down Q RESET VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqb_up QB RESET_B VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xqb_down QB SET VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* keepers, minimum size, hold the rails through reset
xkeep_q_n Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_q_p Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_qb_n QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_qb_p QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends strongarm
