* PEAT yield model read current: one cell storing 0 on BL, wordline up, bitlines held at VDD

* READ CONDITION
VDD VDD 0 dc 1.8
VWL WL 0 dc 1.8
VBL BLSOURCE 0 dc 1.8
VBLB BLB 0 dc 1.8

* DEFECTS
* Contact defects are not kit parts. Both are plain bench resistors with no temperature
* coefficient, at 1 mOhm when their cause is absent.
RBITLINE BLSOURCE BL 1e-3
RNODE PGQ Q 1e-3

* CELL
* The BL-side half's pass gate meets the storage node Q through RNODE.
XRT QB Q BL WL VDD 0 PGQ SPU_T SPD_T SPG_T read_half
XRC Q QB BLB WL VDD 0 SPU_C SPD_C SPG_C model_half
VSPU_T SPU_T 0 dc 0
VSPD_T SPD_T 0 dc 0
VSPG_T SPG_T 0 dc 0
VSPU_C SPU_C 0 dc 0
VSPD_C SPD_C 0 dc 0
VSPG_C SPG_C 0 dc 0
.nodeset v(q)=0 v(qb)=1.8
