.subckt peat_colmux BL0 BLB0 BL1 BLB1 SL SLB W WB RDB0 RDB1 WR0 WR1 VDD VSS

* READ SWITCHES
* PMOS pass the precharged level and the small split without a threshold drop.
* Kept narrow because RDB0 and RDB1 swing every cycle with 16 of these gates.
XRD0 BL0 RDB0 SL VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.18 ad=0.174 as=0.174 pd=1.78 ps=1.78
XRDB0 BLB0 RDB0 SLB VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.18 ad=0.174 as=0.174 pd=1.78 ps=1.78
XRD1 BL1 RDB1 SL VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.18 ad=0.174 as=0.174 pd=1.78 ps=1.78
XRDB1 BLB1 RDB1 SLB VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.18 ad=0.174 as=0.174 pd=1.78 ps=1.78

* WRITE SWITCHES
* Wide so that a flipped cell's current on a raised VBLL drops little across the switch.
XWR0 W WR0 BL0 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XWRB0 WB WR0 BLB0 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XWR1 W WR1 BL1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XWRB1 WB WR1 BLB1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends
