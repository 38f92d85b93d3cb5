PEAT control and decoder, write, read, idle, alternating cycles and pass-gate test

.include ../cells/peat_control.spice
.include ../cells/peat_replica.spice

* SUPPLIES
* Separate sources give the control, decoder and wordline currents.
VCTL VDDC 0 {vdd}
VDEC VDDD 0 {vdd}
VHDR VDDH 0 {vdd}
VBUF VBUF 0 {vdd}
VREF VREF 0 {vdd}

* WORDLINE RAIL
* Header as in the step generator with its 2 pF rail decoupling.
XHDR VWL 0 VDDH VDDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
CVWL VWL 0 2p

* CLOCK AND INPUTS
* Edges every 20 ns from 20 ns: write 5, read 22, idle, write and read pairs at 12 7 31 0 19 26 9 14,
* two idle cycles while TPG rises, then a test write and read at 3. Inputs move 0.4 ns after each edge.
VCLK CLK_S 0 pwl(0n 0 19.85n 0 19.95n {vdd} 29.85n {vdd} 29.95n 0 39.85n 0 39.95n {vdd} 49.85n {vdd} 49.95n 0 59.85n 0 59.95n {vdd} 69.85n {vdd} 69.95n 0 79.85n 0 79.95n {vdd} 89.85n {vdd} 89.95n 0 99.85n 0 99.95n {vdd} 109.85n {vdd} 109.95n 0 119.85n 0 119.95n {vdd} 129.85n {vdd} 129.95n 0 139.85n 0 139.95n {vdd} 149.85n {vdd} 149.95n 0 159.85n 0 159.95n {vdd} 169.85n {vdd} 169.95n 0 179.85n 0 179.95n {vdd} 189.85n {vdd} 189.95n 0 199.85n 0 199.95n {vdd} 209.85n {vdd} 209.95n 0 219.85n 0 219.95n {vdd} 229.85n {vdd} 229.95n 0 239.85n 0 239.95n {vdd} 249.85n {vdd} 249.95n 0 259.85n 0 259.95n {vdd} 269.85n {vdd} 269.95n 0 279.85n 0 279.95n {vdd} 289.85n {vdd} 289.95n 0 299.85n 0 299.95n {vdd} 309.85n {vdd} 309.95n 0)
XBCLK CLK_S 0 0 VBUF VBUF CLK sky130_fd_sc_hd__buf_2
VCE CE_S 0 pwl(0n {vdd} 40.3n {vdd} 40.4n 0 60.3n 0 60.4n {vdd} 220.3n {vdd} 220.4n 0 260.3n 0 260.4n {vdd})
XBCE CE_S 0 0 VBUF VBUF CE sky130_fd_sc_hd__buf_2
VWE WE_S 0 pwl(0n {vdd} 20.3n {vdd} 20.4n 0 40.3n 0 40.4n {vdd} 80.3n {vdd} 80.4n 0 100.3n 0 100.4n {vdd} 120.3n {vdd} 120.4n 0 140.3n 0 140.4n {vdd} 160.3n {vdd} 160.4n 0 180.3n 0 180.4n {vdd} 200.3n {vdd} 200.4n 0 260.3n 0 260.4n {vdd} 280.3n {vdd} 280.4n 0)
XBWE WE_S 0 0 VBUF VBUF WE sky130_fd_sc_hd__buf_2
VA0 A0_S 0 pwl(0n {vdd} 20.3n {vdd} 20.4n 0 40.3n 0 40.4n {vdd} 60.3n {vdd} 60.4n 0 80.3n 0 80.4n {vdd} 120.3n {vdd} 120.4n 0 140.3n 0 140.4n {vdd} 160.3n {vdd} 160.4n 0 180.3n 0 180.4n {vdd} 200.3n {vdd} 200.4n 0 260.3n 0 260.4n {vdd})
XBA0 A0_S 0 0 VBUF VBUF A0 sky130_fd_sc_hd__buf_2
VA1 A1_S 0 pwl(0n 0 20.3n 0 20.4n {vdd} 60.3n {vdd} 60.4n 0 80.3n 0 80.4n {vdd} 120.3n {vdd} 120.4n 0 140.3n 0 140.4n {vdd} 180.3n {vdd} 180.4n 0 200.3n 0 200.4n {vdd} 220.3n {vdd} 220.4n 0 260.3n 0 260.4n {vdd})
XBA1 A1_S 0 0 VBUF VBUF A1 sky130_fd_sc_hd__buf_2
VA2 A2_S 0 pwl(0n {vdd} 120.3n {vdd} 120.4n 0 200.3n 0 200.4n {vdd} 220.3n {vdd} 220.4n 0)
XBA2 A2_S 0 0 VBUF VBUF A2 sky130_fd_sc_hd__buf_2
VA3 A3_S 0 pwl(0n 0 40.3n 0 40.4n {vdd} 80.3n {vdd} 80.4n 0 100.3n 0 100.4n {vdd} 120.3n {vdd} 120.4n 0 160.3n 0 160.4n {vdd} 220.3n {vdd} 220.4n 0)
XBA3 A3_S 0 0 VBUF VBUF A3 sky130_fd_sc_hd__buf_2
VA4 A4_S 0 pwl(0n 0 20.3n 0 20.4n {vdd} 60.3n {vdd} 60.4n 0 100.3n 0 100.4n {vdd} 120.3n {vdd} 120.4n 0 140.3n 0 140.4n {vdd} 180.3n {vdd} 180.4n 0)
XBA4 A4_S 0 0 VBUF VBUF A4 sky130_fd_sc_hd__buf_2
VDIN0 DIN0_S 0 pwl(0n {vdd} 20.3n {vdd} 20.4n 0 80.3n 0 80.4n {vdd} 100.3n {vdd} 100.4n 0 120.3n 0 120.4n {vdd} 140.3n {vdd} 140.4n 0 160.3n 0 160.4n {vdd} 180.3n {vdd} 180.4n 0 200.3n 0 200.4n {vdd} 220.3n {vdd} 220.4n 0 260.3n 0 260.4n {vdd} 280.3n {vdd} 280.4n 0)
XBDIN0 DIN0_S 0 0 VBUF VBUF DIN0 sky130_fd_sc_hd__buf_2
VDIN1 DIN1_S 0 pwl(0n 0 40.3n 0 40.4n {vdd} 60.3n {vdd} 60.4n 0 80.3n 0 80.4n {vdd} 100.3n {vdd} 100.4n 0 120.3n 0 120.4n {vdd} 180.3n {vdd} 180.4n 0)
XBDIN1 DIN1_S 0 0 VBUF VBUF DIN1 sky130_fd_sc_hd__buf_2
VDIN2 DIN2_S 0 pwl(0n {vdd} 20.3n {vdd} 20.4n 0 60.3n 0 60.4n {vdd} 100.3n {vdd} 100.4n 0 140.3n 0 140.4n {vdd} 180.3n {vdd} 180.4n 0)
XBDIN2 DIN2_S 0 0 VBUF VBUF DIN2 sky130_fd_sc_hd__buf_2
VDIN3 DIN3_S 0 pwl(0n 0 40.3n 0 40.4n {vdd} 100.3n {vdd} 100.4n 0 160.3n 0 160.4n {vdd} 180.3n {vdd} 180.4n 0 200.3n 0 200.4n {vdd} 220.3n {vdd} 220.4n 0)
XBDIN3 DIN3_S 0 0 VBUF VBUF DIN3 sky130_fd_sc_hd__buf_2
VDIN4 DIN4_S 0 pwl(0n 0 40.3n 0 40.4n {vdd} 100.3n {vdd} 100.4n 0 140.3n 0 140.4n {vdd} 160.3n {vdd} 160.4n 0 180.3n 0 180.4n {vdd} 200.3n {vdd} 200.4n 0)
XBDIN4 DIN4_S 0 0 VBUF VBUF DIN4 sky130_fd_sc_hd__buf_2
VDIN5 DIN5_S 0 pwl(0n {vdd} 20.3n {vdd} 20.4n 0 60.3n 0 60.4n {vdd} 100.3n {vdd} 100.4n 0 180.3n 0 180.4n {vdd} 220.3n {vdd} 220.4n 0)
XBDIN5 DIN5_S 0 0 VBUF VBUF DIN5 sky130_fd_sc_hd__buf_2
VDIN6 DIN6_S 0 pwl(0n 0 40.3n 0 40.4n {vdd} 60.3n {vdd} 60.4n 0 80.3n 0 80.4n {vdd} 100.3n {vdd} 100.4n 0 120.3n 0 120.4n {vdd} 140.3n {vdd} 140.4n 0 180.3n 0 180.4n {vdd} 220.3n {vdd} 220.4n 0)
XBDIN6 DIN6_S 0 0 VBUF VBUF DIN6 sky130_fd_sc_hd__buf_2
VDIN7 DIN7_S 0 pwl(0n {vdd} 20.3n {vdd} 20.4n 0 80.3n 0 80.4n {vdd} 100.3n {vdd} 100.4n 0 120.3n 0 120.4n {vdd} 160.3n {vdd} 160.4n 0 180.3n 0 180.4n {vdd} 200.3n {vdd} 200.4n 0 260.3n 0 260.4n {vdd} 280.3n {vdd} 280.4n 0)
XBDIN7 DIN7_S 0 0 VBUF VBUF DIN7 sky130_fd_sc_hd__buf_2
VTPG TPG_S 0 pwl(0 0 242n 0 242.1n {vdd})
XBTPG TPG_S 0 0 VBUF VBUF TPG sky130_fd_sc_hd__buf_2
VTPU TPU 0 0

* BLOCKS
XCTL CLK CE WE A4 A3 A2 A1 A0 DIN7 DIN6 DIN5 DIN4 DIN3 DIN2 DIN1 DIN0 TPG TPU RA4 RA3 RA2 RA1 PCB WLEN RD ROWEN RBL SAE WDEN RDB0 RDB1 WR0 WR1 D7 D6 D5 D4 D3 D2 D1 D0 VDDC 0 peat_control
XDEC RA4 RA3 RA2 RA1 WLEN RD ROWEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VWL VDDD 0 peat_decoder

* LOADS
* Wordlines 31.6 fF (extracted wire and pass gates of the drawn array, tt), PCB 16 precharge gates plus wire to 150 fF, SAE 8 sense tails,
* WDEN 8 drivers, RDB and WR 8 switches each, data lines 3 fF.
CWL0 WL0 0 31.6f
CWL1 WL1 0 31.6f
CWL2 WL2 0 31.6f
CWL3 WL3 0 31.6f
CWL4 WL4 0 31.6f
CWL5 WL5 0 31.6f
CWL6 WL6 0 31.6f
CWL7 WL7 0 31.6f
CWL8 WL8 0 31.6f
CWL9 WL9 0 31.6f
CWL10 WL10 0 31.6f
CWL11 WL11 0 31.6f
CWL12 WL12 0 31.6f
CWL13 WL13 0 31.6f
CWL14 WL14 0 31.6f
CWL15 WL15 0 31.6f
XPC0 VREF PCB VREF VREF sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC1 VREF PCB VREF VREF sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC2 VREF PCB VREF VREF sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC3 VREF PCB VREF VREF sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC4 VREF PCB VREF VREF sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC5 VREF PCB VREF VREF sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC6 VREF PCB VREF VREF sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC7 VREF PCB VREF VREF sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC8 VREF PCB VREF VREF sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC9 VREF PCB VREF VREF sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC10 VREF PCB VREF VREF sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC11 VREF PCB VREF VREF sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC12 VREF PCB VREF VREF sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC13 VREF PCB VREF VREF sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC14 VREF PCB VREF VREF sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC15 VREF PCB VREF VREF sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPCB PCB 0 100f
CSAE SAE 0 30f
CWDEN WDEN 0 30f
CRDB0 RDB0 0 20f
CRDB1 RDB1 0 20f
CWR0 WR0 0 20f
CWR1 WR1 0 20f
CD0 D0 0 3f
CD1 D1 0 3f
CD2 D2 0 3f
CD3 D3 0 3f
CD4 D4 0 3f
CD5 D5 0 3f
CD6 D6 0 3f
CD7 D7 0 3f

* REPLICA COLUMN
* As in the array: four cells on RWL, twelve idle, one precharge, the bitline wire.
XREP0 RBL RWL VREF 0 peat_replica
XREP1 RBL RWL VREF 0 peat_replica
XREP2 RBL RWL VREF 0 peat_replica
XREP3 RBL RWL VREF 0 peat_replica
XREP4 RBL 0 VREF 0 peat_replica
XREP5 RBL 0 VREF 0 peat_replica
XREP6 RBL 0 VREF 0 peat_replica
XREP7 RBL 0 VREF 0 peat_replica
XREP8 RBL 0 VREF 0 peat_replica
XREP9 RBL 0 VREF 0 peat_replica
XREP10 RBL 0 VREF 0 peat_replica
XREP11 RBL 0 VREF 0 peat_replica
XREP12 RBL 0 VREF 0 peat_replica
XREP13 RBL 0 VREF 0 peat_replica
XREP14 RBL 0 VREF 0 peat_replica
XREP15 RBL 0 VREF 0 peat_replica
XPRER RBL VREF PCB VREF peat_precharge
CRBL RBL 0 15.4f
CRWL RWL 0 3f
CROWEN ROWEN 0 17f

* Keep the 10 ps step ceiling. With 20 ps the clock edge after the idle cycle stops
* with timestep too small (trapezoidal at tt, gear at ss_cold).
.tran 10p 322n 0 10p

.control
run
let vd = v(VREF)[0]
let half = 0.5*vd
let high = 0.9*vd
let low = 0.1*vd

* ACCESS TIMES, READ AT EDGE 1
meas tran twl trig v(CLK) val=$&half rise=2 targ v(WL11) val=$&high rise=1
meas tran tsae trig v(CLK) val=$&half rise=2 targ v(SAE) val=$&half rise=1
meas tran twlen trig v(CLK) val=$&half rise=2 targ v(WLEN) val=$&half rise=2
meas tran tpcb trig v(CLK) val=$&half rise=2 targ v(PCB) val=$&half rise=2
let t_wl_ns = twl*1e9
let t_sae_ns = tsae*1e9
let t_wlen_ns = twlen*1e9
let t_pcb_ns = tpcb*1e9
print t_wl_ns t_sae_ns t_wlen_ns t_pcb_ns

* WORDLINE WIDTHS
meas tran wlw trig v(WL2) val=$&half rise=1 targ v(WL2) val=$&half fall=1
meas tran wlr trig v(WL11) val=$&half rise=1 targ v(WL11) val=$&half fall=1
meas tran wlt trig v(WL1) val=$&half rise=1 targ v(WL1) val=$&half fall=1
meas tran wlsae trig v(WLEN) val=$&half rise=2 targ v(SAE) val=$&half rise=1
let wl_write_ns = wlw*1e9
let wl_read_ns = wlr*1e9
let wl_test_ns = wlt*1e9
let t_wlen_sae_ns = wlsae*1e9
print wl_write_ns wl_read_ns wl_test_ns t_wlen_sae_ns

* PRECHARGE AROUND THE WORDLINE, TEST WRITE AND READ
meas tran pcbgap trig v(WL1) val=$&half fall=1 targ v(PCB) val=$&half fall=1 td=285n
meas tran pcblead trig v(PCB) val=$&high rise=2 targ v(WL11) val=$&low rise=1
let pcb_after_wl_ns = pcbgap*1e9
let pcb_before_wl_ns = pcblead*1e9
print pcb_after_wl_ns pcb_before_wl_ns

* WORDLINE CHECK
* Each cycle the expected row must pass 90 % and every other row stay below 30 %.
compose rows values 2 11 99 6 3 15 0 9 13 4 7 99 99 1 1
let wrong_wl = 0
let k = 0
while k < 15
  let row = rows[k]
  let t1 = 20n + 20n*k
  let t2 = t1 + 20n - 0.5n
  let n = 0
  foreach line WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
    meas tran peak max v($line) from=$&t1 to=$&t2
    if n = row
      if peak < high
        let wrong_wl = wrong_wl + 1
      end
    else
      if peak > 0.3*vd
        let wrong_wl = wrong_wl + 1
      end
    end
    let n = n + 1
  end
  let k = k + 1
end
print wrong_wl

* SUPPLY CURRENT, EIGHT ALTERNATING CYCLES
meas tran ictl avg i(VCTL) from=80n to=240n
meas tran idec avg i(VDEC) from=80n to=240n
meas tran ihdr avg i(VHDR) from=80n to=240n
let idd_control_ua = -ictl*1e6
let idd_decoder_ua = -(idec + ihdr)*1e6
let idd_ua = idd_control_ua + idd_decoder_ua
print idd_ua idd_control_ua idd_decoder_ua
.endc

.end
