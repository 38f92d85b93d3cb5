.subckt peat_sense SL SLB SAE PCB DOUT VDD VSS

* LATCH
* Long channels hold the pair offset near 9 mV (1 sigma, kit matching coefficient) against a 100 mV split.
XLN SL SLB TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNB SLB SL TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP SL SLB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLPB SLB SL VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTAIL TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; narrowed from 2 um for SAE's load, the split at SAE is 419 mV at ss_cold

* SENSE NODE PRECHARGE
* The read switches are open between reads, so the pair is held at VDD here with
* the bitlines, and meets them at VDD when its switch closes. PCB is high from the
* access start, before XEN closes the switch, so this pull-up is off while the cell
* pulls its bitline. Whether PCB returns before or after SAE falls was not measured;
* the output latch only sets from a falling sense node, so a late pull-up is harmless.
XPSL SL PCB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum: a sense node of a few fF has the whole precharge phase
XPSLB SLB PCB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SENSE NODE INVERTERS
* Equal loads on SL and SLB to avoid adding offset
XBN FALLB SL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBP FALLB SL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBNB FALL SLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBPB FALL SLB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* OUTPUT LATCH
* Set and reset pull down only from the sense node that falls, so DOUT never glitches
* while both nodes are still high. The cross-coupled pair is weak and holds DOUT while
* SAE is low. HOLDB is the inverse of DOUT.
XSN HOLDB FALL SN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSNE SN SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XRN HOLD FALLB RN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRNE RN SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XKN HOLD HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKP HOLD HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; a third of the set stack
XKNB HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKPB HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT DRIVER
XON DOUT HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XOP DOUT HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.18 ad=0.377 as=0.377 pd=3.18 ps=3.18
.ends
