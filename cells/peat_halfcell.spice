.subckt peat_halfcell IN OUT BL WL VDD VSS
XPU OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XPD OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.18 as=0.18 pd=1.8 ps=1.8
XPG BL WL OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends
