.subckt peat_replica RBL WL VDD VSS
XTRUE QB Q RBL WL VDD VSS peat_halfcell
XCOMP VSS QB VDD WL VDD VSS peat_halfcell ; input tied low holds Q at 0, so the cell always pulls RBL down
.ends
