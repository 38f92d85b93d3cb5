.subckt peat_bitcell BL BLB WL VDD VSS
XTRUE QB Q BL WL VDD VSS peat_halfcell
XCOMP Q QB BLB WL VDD VSS peat_halfcell
.ends
