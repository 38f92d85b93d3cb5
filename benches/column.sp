PEAT column slice, write 0 and 1 then read both back through the sense amplifier

.include ../cells/peat_bitcell.spice

* SUPPLY
VDD VDD 0 {vdd}

* CONTROL SOURCES
* Accesses at 5 ns (write 0, row 0, column 0), 25 ns (write 1, row 1, column 1),
* 45 ns (read row 0, column 0) and 65 ns (read row 1, column 1), 20 ns period.
* The read switches stay open except on the read column, from the access start to DET.
VCLK CLK_IN 0 PWL(0n 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0 65n 0 65.1n {vdd} 75n {vdd} 75.1n 0 85n 0 85.1n {vdd} 95n {vdd} 95.1n 0)
VPCB PCB_IN 0 PWL(0n 0 5.1n 0 5.2n {vdd} 15n {vdd} 15.1n 0 25.1n 0 25.2n {vdd} 35n {vdd} 35.1n 0 45.1n 0 45.2n {vdd} 55n {vdd} 55.1n 0 65.1n 0 65.2n {vdd} 75n {vdd} 75.1n 0)
VSEL0 SELB0_IN 0 PWL(0n {vdd} 5.3n {vdd} 5.4n 0 7.3n 0 7.4n {vdd} 45.3n {vdd} 45.4n 0 45.95n 0 46.05n {vdd})
VSEL1 SELB1_IN 0 PWL(0n {vdd} 25.3n {vdd} 25.4n 0 27.3n 0 27.4n {vdd} 65.3n {vdd} 65.4n 0 65.95n 0 66.05n {vdd})
VSAE SAE_IN 0 PWL(0n 0 45.65n 0 45.75n {vdd} 49n {vdd} 49.1n 0 65.65n 0 65.75n {vdd} 69n {vdd} 69.1n 0)
VRDB0 RDB0_IN 0 PWL(0n {vdd} 45.1n {vdd} 45.2n 0 45.65n 0 45.75n {vdd})
VRDB1 RDB1_IN 0 PWL(0n {vdd} 65.1n {vdd} 65.2n 0 65.65n 0 65.75n {vdd})
VWR0 WR0_IN 0 PWL(0n 0 5.3n 0 5.4n {vdd} 7.3n {vdd} 7.4n 0)
VWR1 WR1_IN 0 PWL(0n 0 25.3n 0 25.4n {vdd} 27.3n {vdd} 27.4n 0)
VWDEN WDEN_IN 0 PWL(0n 0 5.3n 0 5.4n {vdd} 7.3n {vdd} 7.4n 0 25.3n 0 25.4n {vdd} 27.3n {vdd} 27.4n 0)
VDIN DIN_IN 0 PWL(0n 0 25.1n 0 25.2n {vdd} 45n {vdd} 45.1n 0)

* CONTROL BUFFERS
XBUF_CLK CLK_IN 0 0 VDD VDD CLK sky130_fd_sc_hd__buf_2
XBUF_PCB PCB_IN 0 0 VDD VDD PCB sky130_fd_sc_hd__buf_4
XBUF_SELB0 SELB0_IN 0 0 VDD VDD SELB0 sky130_fd_sc_hd__buf_2
XBUF_SELB1 SELB1_IN 0 0 VDD VDD SELB1 sky130_fd_sc_hd__buf_2
XBUF_SAE SAE_IN 0 0 VDD VDD SAE sky130_fd_sc_hd__buf_4
XBUF_RDB0 RDB0_IN 0 0 VDD VDD RDB0 sky130_fd_sc_hd__buf_2
XBUF_RDB1 RDB1_IN 0 0 VDD VDD RDB1 sky130_fd_sc_hd__buf_2
XBUF_WR0 WR0_IN 0 0 VDD VDD WR0 sky130_fd_sc_hd__buf_2
XBUF_WR1 WR1_IN 0 0 VDD VDD WR1 sky130_fd_sc_hd__buf_2
XBUF_WDEN WDEN_IN 0 0 VDD VDD WDEN sky130_fd_sc_hd__buf_2
XBUF_DIN DIN_IN 0 0 VDD VDD DIN sky130_fd_sc_hd__buf_2

* Loads of the other seven bit slices and the control wires
* (DIN has its wire only)
CPCB PCB 0 60f
CSAE SAE 0 50f
CRDB0 RDB0 0 40f
CRDB1 RDB1 0 40f
CWR0 WR0 0 50f
CWR1 WR1 0 50f
CWDEN WDEN 0 30f
CDIN DIN 0 5f

* WORDLINE DRIVERS
* Final decoder inverters on VWL, here VDD in normal mode
XWLP0 WL0 SELB0 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XWLN0 WL0 SELB0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWLP1 WL1 SELB1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XWLN1 WL1 SELB1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Extracted wordline of the drawn array, 31.6 fF at mid-supply with its 16 cells
* (array bench, tt), less the two cells of this column pair
CWL0 WL0 0 30.3f
CWL1 WL1 0 30.3f

* CELLS
* Rows 0 and 1 are accessed, rows 2 to 15 stay off and load the bitlines.
XCELL_0_0 BL0 BLB0 WL0 VDD 0 peat_bitcell
XCELL_1_0 BL0 BLB0 WL1 VDD 0 peat_bitcell
XCELL_2_0 BL0 BLB0 0 VDD 0 peat_bitcell
XCELL_3_0 BL0 BLB0 0 VDD 0 peat_bitcell
XCELL_4_0 BL0 BLB0 0 VDD 0 peat_bitcell
XCELL_5_0 BL0 BLB0 0 VDD 0 peat_bitcell
XCELL_6_0 BL0 BLB0 0 VDD 0 peat_bitcell
XCELL_7_0 BL0 BLB0 0 VDD 0 peat_bitcell
XCELL_8_0 BL0 BLB0 0 VDD 0 peat_bitcell
XCELL_9_0 BL0 BLB0 0 VDD 0 peat_bitcell
XCELL_10_0 BL0 BLB0 0 VDD 0 peat_bitcell
XCELL_11_0 BL0 BLB0 0 VDD 0 peat_bitcell
XCELL_12_0 BL0 BLB0 0 VDD 0 peat_bitcell
XCELL_13_0 BL0 BLB0 0 VDD 0 peat_bitcell
XCELL_14_0 BL0 BLB0 0 VDD 0 peat_bitcell
XCELL_15_0 BL0 BLB0 0 VDD 0 peat_bitcell
XCELL_0_1 BL1 BLB1 WL0 VDD 0 peat_bitcell
XCELL_1_1 BL1 BLB1 WL1 VDD 0 peat_bitcell
XCELL_2_1 BL1 BLB1 0 VDD 0 peat_bitcell
XCELL_3_1 BL1 BLB1 0 VDD 0 peat_bitcell
XCELL_4_1 BL1 BLB1 0 VDD 0 peat_bitcell
XCELL_5_1 BL1 BLB1 0 VDD 0 peat_bitcell
XCELL_6_1 BL1 BLB1 0 VDD 0 peat_bitcell
XCELL_7_1 BL1 BLB1 0 VDD 0 peat_bitcell
XCELL_8_1 BL1 BLB1 0 VDD 0 peat_bitcell
XCELL_9_1 BL1 BLB1 0 VDD 0 peat_bitcell
XCELL_10_1 BL1 BLB1 0 VDD 0 peat_bitcell
XCELL_11_1 BL1 BLB1 0 VDD 0 peat_bitcell
XCELL_12_1 BL1 BLB1 0 VDD 0 peat_bitcell
XCELL_13_1 BL1 BLB1 0 VDD 0 peat_bitcell
XCELL_14_1 BL1 BLB1 0 VDD 0 peat_bitcell
XCELL_15_1 BL1 BLB1 0 VDD 0 peat_bitcell

* START STATES
* Each written cell starts opposite to its new data, and the half-selected cells hold
* the other value, so a disturb shows up as an error.
.ic v(xcell_0_0.q)={vdd} v(xcell_0_0.qb)=0
.ic v(xcell_1_0.q)={vdd} v(xcell_1_0.qb)=0
.ic v(xcell_2_0.q)=0 v(xcell_2_0.qb)={vdd}
.ic v(xcell_3_0.q)={vdd} v(xcell_3_0.qb)=0
.ic v(xcell_4_0.q)=0 v(xcell_4_0.qb)={vdd}
.ic v(xcell_5_0.q)={vdd} v(xcell_5_0.qb)=0
.ic v(xcell_6_0.q)=0 v(xcell_6_0.qb)={vdd}
.ic v(xcell_7_0.q)={vdd} v(xcell_7_0.qb)=0
.ic v(xcell_8_0.q)=0 v(xcell_8_0.qb)={vdd}
.ic v(xcell_9_0.q)={vdd} v(xcell_9_0.qb)=0
.ic v(xcell_10_0.q)=0 v(xcell_10_0.qb)={vdd}
.ic v(xcell_11_0.q)={vdd} v(xcell_11_0.qb)=0
.ic v(xcell_12_0.q)=0 v(xcell_12_0.qb)={vdd}
.ic v(xcell_13_0.q)={vdd} v(xcell_13_0.qb)=0
.ic v(xcell_14_0.q)=0 v(xcell_14_0.qb)={vdd}
.ic v(xcell_15_0.q)={vdd} v(xcell_15_0.qb)=0
.ic v(xcell_0_1.q)=0 v(xcell_0_1.qb)={vdd}
.ic v(xcell_1_1.q)=0 v(xcell_1_1.qb)={vdd}
.ic v(xcell_2_1.q)={vdd} v(xcell_2_1.qb)=0
.ic v(xcell_3_1.q)=0 v(xcell_3_1.qb)={vdd}
.ic v(xcell_4_1.q)={vdd} v(xcell_4_1.qb)=0
.ic v(xcell_5_1.q)=0 v(xcell_5_1.qb)={vdd}
.ic v(xcell_6_1.q)={vdd} v(xcell_6_1.qb)=0
.ic v(xcell_7_1.q)=0 v(xcell_7_1.qb)={vdd}
.ic v(xcell_8_1.q)={vdd} v(xcell_8_1.qb)=0
.ic v(xcell_9_1.q)=0 v(xcell_9_1.qb)={vdd}
.ic v(xcell_10_1.q)={vdd} v(xcell_10_1.qb)=0
.ic v(xcell_11_1.q)=0 v(xcell_11_1.qb)={vdd}
.ic v(xcell_12_1.q)={vdd} v(xcell_12_1.qb)=0
.ic v(xcell_13_1.q)=0 v(xcell_13_1.qb)={vdd}
.ic v(xcell_14_1.q)={vdd} v(xcell_14_1.qb)=0
.ic v(xcell_15_1.q)=0 v(xcell_15_1.qb)={vdd}
* DOUT starts high, so the first read (a 0) moves it
.ic v(xsense.holdb)=0 v(xsense.hold)={vdd}

* BITLINE WIRES
* Extracted wire of one bitline of the drawn array (peat_array, tt); the cells and
* the precharge devices here carry their own junctions.
CBL0 BL0 0 10.8f
CBLB0 BLB0 0 10.8f
CBL1 BL1 0 10.8f
CBLB1 BLB1 0 10.8f

* PRECHARGE
XPRE0 BL0 BLB0 PCB VDD peat_precharge
XPRE1 BL1 BLB1 PCB VDD peat_precharge

* COLUMN MUX, SENSE AND WRITE PATH
XMUX BL0 BLB0 BL1 BLB1 SL SLB W WB RDB0 RDB1 WR0 WR1 VDD 0 peat_colmux
XSENSE SL SLB SAE PCB DOUT VDD 0 peat_sense
XWRITE DIN WDEN W WB VBLL VDD 0 peat_write_driver
CW W 0 5f
CWB WB 0 5f
CDOUT DOUT 0 5f

* LOW RAIL
* Normal-mode footer of the step generator and the rail decoupling
XFOOT VBLL VDD 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
CVBLL VBLL 0 2p

* OUTPUT FLIP-FLOP
XCAPTURE CLK DOUT 0 0 VDD VDD QOUT sky130_fd_sc_hd__dfxtp_1
CQOUT QOUT 0 5f

.control
tran 10p 90n

* SENSE TIMING
let half = v(vdd)[0] / 2
meas tran t_sae0 when v(sae)=half rise=1
meas tran t_sae1 when v(sae)=half rise=2
meas tran t_dout0 when v(dout)=half fall=1 from=45n
meas tran t_dout1 when v(dout)=half rise=1 from=65n
meas tran bl_read0 find v(bl0) at=t_sae0
meas tran blb_read0 find v(blb0) at=t_sae0
meas tran bl_read1 find v(bl1) at=t_sae1
meas tran blb_read1 find v(blb1) at=t_sae1
let split0 = v(blb0) - v(bl0)
meas tran t_wl0 when v(wl0)=half rise=1 from=45n
meas tran t_split0 when split0=0.1 rise=1 from=45n
let split_mv = 1000 * min(blb_read0 - bl_read0, bl_read1 - blb_read1)
let t_sense_ns = 1e9 * max(t_dout0 - t_sae0, t_dout1 - t_sae1)
let t_split_ns = 1e9 * (t_split0 - t_wl0)

* WRITE TIMING
meas tran t_wl_write when v(wl0)=half rise=1
meas tran t_flip when v(xcell_0_0.q)=v(xcell_0_0.qb) fall=1
let t_write_ns = 1e9 * (t_flip - t_wl_write)

* CAPTURED DATA AND CELL STATES
meas tran q_read0 find v(qout) at=80n
meas tran q_read1 find v(qout) at=89n
meas tran cell_00 find v(xcell_0_0.q) at=89n
meas tran cell_11 find v(xcell_1_1.q) at=89n
meas tran cell_01 find v(xcell_0_1.q) at=89n
meas tran cell_10 find v(xcell_1_0.q) at=89n
let bit_errors = (q_read0 gt half) + (q_read1 lt half) + (cell_00 gt half) + (cell_11 lt half) + (cell_01 gt half) + (cell_10 lt half)
echo "bit_errors = $&bit_errors"
echo "split_mv = $&split_mv"
echo "t_sense_ns = $&t_sense_ns"
echo "t_split_ns = $&t_split_ns"
echo "t_write_ns = $&t_write_ns"
.endc
.end
