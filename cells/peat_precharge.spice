.subckt peat_precharge BL BLB PCB VDD
XPBL BL PCB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; restores 25 fF from 0 V in under 1 ns at ss_cold
XPBLB BLB PCB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEQ BL PCB BLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; equaliser only trims the last mismatch
.ends
