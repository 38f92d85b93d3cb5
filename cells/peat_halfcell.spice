.subckt peat_halfcell IN OUT BL WL VDD VSS
XPU OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel sets a 37 mV cold write loss and cuts leakage
XPD OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cell ratio 2.4 for read SNM at sf_hot
XPG BL WL OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum access device
.ends
