PEAT control input setup and hold by bisection

.include ../cells/peat_control.spice
.include ../cells/peat_replica.spice

* SUPPLIES
VCTL VDDC 0 {vdd}
VDEC VDDD 0 {vdd}
VBUF VBUF 0 {vdd}
VWL VWL 0 {vdd}
VARR VARR 0 {vdd}

* CLOCK AND INPUTS
* Each input moves from v0 to v1 at its own time t (source 50 %), so several searches share a run.
* CLK is high and low for the 10 ns minimum, since the CE and WE latch reopens only once
* precharge is back, about 2.2 ns after CLK falls at ss_cold.
VCLK CLK_S 0 pwl(0 0 1.95n 0 2.05n {vdd} 11.95n {vdd} 12.05n 0 21.95n 0 22.05n {vdd} 25.95n {vdd} 26.05n 0)
XBCLK CLK_S 0 0 VBUF VBUF CLK sky130_fd_sc_hd__buf_2
.param tCE=50n v0CE=0 v1CE=0
VCE CE_S 0 pwl(0 {v0CE} {tCE-0.05n} {v0CE} {tCE+0.05n} {v1CE})
XBCE CE_S 0 0 VBUF VBUF CE sky130_fd_sc_hd__buf_2
.param tWE=50n v0WE=0 v1WE=0
VWE WE_S 0 pwl(0 {v0WE} {tWE-0.05n} {v0WE} {tWE+0.05n} {v1WE})
XBWE WE_S 0 0 VBUF VBUF WE sky130_fd_sc_hd__buf_2
.param tA0=50n v0A0=0 v1A0=0
VA0 A0_S 0 pwl(0 {v0A0} {tA0-0.05n} {v0A0} {tA0+0.05n} {v1A0})
XBA0 A0_S 0 0 VBUF VBUF A0 sky130_fd_sc_hd__buf_2
.param tA1=50n v0A1=0 v1A1=0
VA1 A1_S 0 pwl(0 {v0A1} {tA1-0.05n} {v0A1} {tA1+0.05n} {v1A1})
XBA1 A1_S 0 0 VBUF VBUF A1 sky130_fd_sc_hd__buf_2
.param tA2=50n v0A2=0 v1A2=0
VA2 A2_S 0 pwl(0 {v0A2} {tA2-0.05n} {v0A2} {tA2+0.05n} {v1A2})
XBA2 A2_S 0 0 VBUF VBUF A2 sky130_fd_sc_hd__buf_2
.param tA3=50n v0A3=0 v1A3=0
VA3 A3_S 0 pwl(0 {v0A3} {tA3-0.05n} {v0A3} {tA3+0.05n} {v1A3})
XBA3 A3_S 0 0 VBUF VBUF A3 sky130_fd_sc_hd__buf_2
.param tA4=50n v0A4=0 v1A4=0
VA4 A4_S 0 pwl(0 {v0A4} {tA4-0.05n} {v0A4} {tA4+0.05n} {v1A4})
XBA4 A4_S 0 0 VBUF VBUF A4 sky130_fd_sc_hd__buf_2
.param tDIN0=50n v0DIN0=0 v1DIN0=0
VDIN0 DIN0_S 0 pwl(0 {v0DIN0} {tDIN0-0.05n} {v0DIN0} {tDIN0+0.05n} {v1DIN0})
XBDIN0 DIN0_S 0 0 VBUF VBUF DIN0 sky130_fd_sc_hd__buf_2
.param tDIN1=50n v0DIN1=0 v1DIN1=0
VDIN1 DIN1_S 0 pwl(0 {v0DIN1} {tDIN1-0.05n} {v0DIN1} {tDIN1+0.05n} {v1DIN1})
XBDIN1 DIN1_S 0 0 VBUF VBUF DIN1 sky130_fd_sc_hd__buf_2
.param tDIN2=50n v0DIN2=0 v1DIN2=0
VDIN2 DIN2_S 0 pwl(0 {v0DIN2} {tDIN2-0.05n} {v0DIN2} {tDIN2+0.05n} {v1DIN2})
XBDIN2 DIN2_S 0 0 VBUF VBUF DIN2 sky130_fd_sc_hd__buf_2
.param tDIN3=50n v0DIN3=0 v1DIN3=0
VDIN3 DIN3_S 0 pwl(0 {v0DIN3} {tDIN3-0.05n} {v0DIN3} {tDIN3+0.05n} {v1DIN3})
XBDIN3 DIN3_S 0 0 VBUF VBUF DIN3 sky130_fd_sc_hd__buf_2
.param tDIN4=50n v0DIN4=0 v1DIN4=0
VDIN4 DIN4_S 0 pwl(0 {v0DIN4} {tDIN4-0.05n} {v0DIN4} {tDIN4+0.05n} {v1DIN4})
XBDIN4 DIN4_S 0 0 VBUF VBUF DIN4 sky130_fd_sc_hd__buf_2
.param tDIN5=50n v0DIN5=0 v1DIN5=0
VDIN5 DIN5_S 0 pwl(0 {v0DIN5} {tDIN5-0.05n} {v0DIN5} {tDIN5+0.05n} {v1DIN5})
XBDIN5 DIN5_S 0 0 VBUF VBUF DIN5 sky130_fd_sc_hd__buf_2
.param tDIN6=50n v0DIN6=0 v1DIN6=0
VDIN6 DIN6_S 0 pwl(0 {v0DIN6} {tDIN6-0.05n} {v0DIN6} {tDIN6+0.05n} {v1DIN6})
XBDIN6 DIN6_S 0 0 VBUF VBUF DIN6 sky130_fd_sc_hd__buf_2
.param tDIN7=50n v0DIN7=0 v1DIN7=0
VDIN7 DIN7_S 0 pwl(0 {v0DIN7} {tDIN7-0.05n} {v0DIN7} {tDIN7+0.05n} {v1DIN7})
XBDIN7 DIN7_S 0 0 VBUF VBUF DIN7 sky130_fd_sc_hd__buf_2

* BLOCKS AND LOADS
* Wordlines 31.6 fF: extracted wire and pass gates of the drawn array (array bench, tt).
XCTL CLK CE WE A4 A3 A2 A1 A0 DIN7 DIN6 DIN5 DIN4 DIN3 DIN2 DIN1 DIN0 0 0 RA4 RA3 RA2 RA1 PCB WLEN RD ROWEN RBL SAE WDEN RDB0 RDB1 WR0 WR1 D7 D6 D5 D4 D3 D2 D1 D0 VDDC 0 peat_control
XDEC RA4 RA3 RA2 RA1 WLEN RD ROWEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VWL VDDD 0 peat_decoder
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
CPCB PCB 0 150f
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
XREP0 RBL RWL VARR 0 peat_replica
XREP1 RBL RWL VARR 0 peat_replica
XREP2 RBL RWL VARR 0 peat_replica
XREP3 RBL RWL VARR 0 peat_replica
XREP4 RBL 0 VARR 0 peat_replica
XREP5 RBL 0 VARR 0 peat_replica
XREP6 RBL 0 VARR 0 peat_replica
XREP7 RBL 0 VARR 0 peat_replica
XREP8 RBL 0 VARR 0 peat_replica
XREP9 RBL 0 VARR 0 peat_replica
XREP10 RBL 0 VARR 0 peat_replica
XREP11 RBL 0 VARR 0 peat_replica
XREP12 RBL 0 VARR 0 peat_replica
XREP13 RBL 0 VARR 0 peat_replica
XREP14 RBL 0 VARR 0 peat_replica
XREP15 RBL 0 VARR 0 peat_replica
XPRER RBL VARR PCB VARR peat_precharge
CRBL RBL 0 15.4f
CRWL RWL 0 3f
CROWEN ROWEN 0 17f

.tran 10p 26.5n 0 10p

.control
* Vectors made now live in the const plot and survive destroy.
let vd = 0
let half = 0
let dclk = 0
let clkpin = 0
let vdd_value = 0
let step = 0
let offCE = 0
let offWE = 0
let offA0 = 0
let offA1 = 0
let offA2 = 0
let offA3 = 0
let offA4 = 0
let offDIN0 = 0
let offDIN1 = 0
let offDIN2 = 0
let offDIN3 = 0
let offDIN4 = 0
let offDIN5 = 0
let offDIN6 = 0
let offDIN7 = 0
let lo0 = 0
let lo1 = 0
let lo2 = 0
let lo3 = 0
let lo4 = 0
let lo5 = 0
let lo6 = 0
let lo7 = 0
let hi0 = 0
let hi1 = 0
let hi2 = 0
let hi3 = 0
let hi4 = 0
let hi5 = 0
let hi6 = 0
let hi7 = 0
let mid0 = 0
let mid1 = 0
let mid2 = 0
let mid3 = 0
let mid4 = 0
let mid5 = 0
let mid6 = 0
let mid7 = 0
let a_rise_setup = 0
let a_rise_hold = 0
let a_fall_setup = 0
let a_fall_hold = 0
let din_rise_setup = 0
let din_rise_hold = 0
let din_fall_setup = 0
let din_fall_hold = 0
let ce_rise_setup = 0
let ce_rise_hold = 0
let ce_fall_setup = 0
let ce_fall_hold = 0
let we_rise_setup = 0
let we_rise_hold = 0
let we_fall_setup = 0
let we_fall_hold = 0
op
let vdd_value = v(VBUF)
destroy all
* BUFFER OFFSETS
* Every input rises at 4 ns and the pin delay of each buffer is taken against the clock pin.
alterparam v1CE = $&vdd_value
alterparam tCE = 4n
alterparam v1WE = $&vdd_value
alterparam tWE = 4n
alterparam v1A0 = $&vdd_value
alterparam tA0 = 4n
alterparam v1A1 = $&vdd_value
alterparam tA1 = 4n
alterparam v1A2 = $&vdd_value
alterparam tA2 = 4n
alterparam v1A3 = $&vdd_value
alterparam tA3 = 4n
alterparam v1A4 = $&vdd_value
alterparam tA4 = 4n
alterparam v1DIN0 = $&vdd_value
alterparam tDIN0 = 4n
alterparam v1DIN1 = $&vdd_value
alterparam tDIN1 = 4n
alterparam v1DIN2 = $&vdd_value
alterparam tDIN2 = 4n
alterparam v1DIN3 = $&vdd_value
alterparam tDIN3 = 4n
alterparam v1DIN4 = $&vdd_value
alterparam tDIN4 = 4n
alterparam v1DIN5 = $&vdd_value
alterparam tDIN5 = 4n
alterparam v1DIN6 = $&vdd_value
alterparam tDIN6 = 4n
alterparam v1DIN7 = $&vdd_value
alterparam tDIN7 = 4n
reset
tran 10p 6n 0 10p
let vd = vdd_value
let half = 0.5*vd
meas tran clkpin when v(CLK)=$&half rise=1
let dclk = clkpin - 2n
meas tran pinCE when v(CE)=$&half rise=1
let offCE = pinCE - 4n - dclk
meas tran pinWE when v(WE)=$&half rise=1
let offWE = pinWE - 4n - dclk
meas tran pinA0 when v(A0)=$&half rise=1
let offA0 = pinA0 - 4n - dclk
meas tran pinA1 when v(A1)=$&half rise=1
let offA1 = pinA1 - 4n - dclk
meas tran pinA2 when v(A2)=$&half rise=1
let offA2 = pinA2 - 4n - dclk
meas tran pinA3 when v(A3)=$&half rise=1
let offA3 = pinA3 - 4n - dclk
meas tran pinA4 when v(A4)=$&half rise=1
let offA4 = pinA4 - 4n - dclk
meas tran pinDIN0 when v(DIN0)=$&half rise=1
let offDIN0 = pinDIN0 - 4n - dclk
meas tran pinDIN1 when v(DIN1)=$&half rise=1
let offDIN1 = pinDIN1 - 4n - dclk
meas tran pinDIN2 when v(DIN2)=$&half rise=1
let offDIN2 = pinDIN2 - 4n - dclk
meas tran pinDIN3 when v(DIN3)=$&half rise=1
let offDIN3 = pinDIN3 - 4n - dclk
meas tran pinDIN4 when v(DIN4)=$&half rise=1
let offDIN4 = pinDIN4 - 4n - dclk
meas tran pinDIN5 when v(DIN5)=$&half rise=1
let offDIN5 = pinDIN5 - 4n - dclk
meas tran pinDIN6 when v(DIN6)=$&half rise=1
let offDIN6 = pinDIN6 - 4n - dclk
meas tran pinDIN7 when v(DIN7)=$&half rise=1
let offDIN7 = pinDIN7 - 4n - dclk
alterparam v1CE = 0
alterparam v1WE = 0
alterparam v1A0 = 0
alterparam v1A1 = 0
alterparam v1A2 = 0
alterparam v1A3 = 0
alterparam v1A4 = 0
alterparam v1DIN0 = 0
alterparam v1DIN1 = 0
alterparam v1DIN2 = 0
alterparam v1DIN3 = 0
alterparam v1DIN4 = 0
alterparam v1DIN5 = 0
alterparam v1DIN6 = 0
alterparam v1DIN7 = 0
alterparam tCE = 50n
alterparam tWE = 50n
alterparam tA0 = 50n
alterparam tA1 = 50n
alterparam tA2 = 50n
alterparam tA3 = 50n
alterparam tA4 = 50n
alterparam tDIN0 = 50n
alterparam tDIN1 = 50n
alterparam tDIN2 = 50n
alterparam tDIN3 = 50n
alterparam tDIN4 = 50n
alterparam tDIN5 = 50n
alterparam tDIN6 = 50n
alterparam tDIN7 = 50n
destroy all

* ADDRESS AND DATA FLIP-FLOPS
alterparam v0CE = $&vd
alterparam v1CE = $&vd
alterparam v0WE = $&vd
alterparam v1WE = $&vd
alterparam v0A1 = 0
alterparam v1A1 = $&vd
let lo0 = -0.8n
let hi0 = 0.8n
alterparam v0A2 = 0
alterparam v1A2 = $&vd
let lo1 = -0.8n
let hi1 = 0.8n
alterparam v0A3 = $&vd
alterparam v1A3 = 0
let lo2 = -0.8n
let hi2 = 0.8n
alterparam v0A4 = $&vd
alterparam v1A4 = 0
let lo3 = -0.8n
let hi3 = 0.8n
alterparam v0DIN0 = 0
alterparam v1DIN0 = $&vd
let lo4 = -0.8n
let hi4 = 0.8n
alterparam v0DIN1 = 0
alterparam v1DIN1 = $&vd
let lo5 = -0.8n
let hi5 = 0.8n
alterparam v0DIN2 = $&vd
alterparam v1DIN2 = 0
let lo6 = -0.8n
let hi6 = 0.8n
alterparam v0DIN3 = $&vd
alterparam v1DIN3 = 0
let lo7 = -0.8n
let hi7 = 0.8n
let step = 0
while step < 7
  let mid0 = 22n + (lo0 + hi0)/2
  alterparam tA1 = $&mid0
  let mid1 = 22n + (lo1 + hi1)/2
  alterparam tA2 = $&mid1
  let mid2 = 22n + (lo2 + hi2)/2
  alterparam tA3 = $&mid2
  let mid3 = 22n + (lo3 + hi3)/2
  alterparam tA4 = $&mid3
  let mid4 = 22n + (lo4 + hi4)/2
  alterparam tDIN0 = $&mid4
  let mid5 = 22n + (lo5 + hi5)/2
  alterparam tDIN1 = $&mid5
  let mid6 = 22n + (lo6 + hi6)/2
  alterparam tDIN2 = $&mid6
  let mid7 = 22n + (lo7 + hi7)/2
  alterparam tDIN3 = $&mid7
  reset
  tran 10p 26.5n 0 10p
  meas tran ob0 min v(RA1) from=23n to=25.8n
  if ob0 > 0.9*vd
    let lo0 = (lo0 + hi0)/2
  else
    let hi0 = (lo0 + hi0)/2
  end
  meas tran ob1 max v(RA2) from=22n to=25.8n
  if ob1 < 0.1*vd
    let hi1 = (lo1 + hi1)/2
  else
    let lo1 = (lo1 + hi1)/2
  end
  meas tran ob2 max v(RA3) from=23n to=25.8n
  if ob2 < 0.1*vd
    let lo2 = (lo2 + hi2)/2
  else
    let hi2 = (lo2 + hi2)/2
  end
  meas tran ob3 min v(RA4) from=22n to=25.8n
  if ob3 > 0.9*vd
    let hi3 = (lo3 + hi3)/2
  else
    let lo3 = (lo3 + hi3)/2
  end
  meas tran ob4 min v(D0) from=23n to=25.8n
  if ob4 > 0.9*vd
    let lo4 = (lo4 + hi4)/2
  else
    let hi4 = (lo4 + hi4)/2
  end
  meas tran ob5 max v(D1) from=22n to=25.8n
  if ob5 < 0.1*vd
    let hi5 = (lo5 + hi5)/2
  else
    let lo5 = (lo5 + hi5)/2
  end
  meas tran ob6 max v(D2) from=23n to=25.8n
  if ob6 < 0.1*vd
    let lo6 = (lo6 + hi6)/2
  else
    let hi6 = (lo6 + hi6)/2
  end
  meas tran ob7 min v(D3) from=22n to=25.8n
  if ob7 > 0.9*vd
    let hi7 = (lo7 + hi7)/2
  else
    let lo7 = (lo7 + hi7)/2
  end
  destroy all
  let step = step + 1
end
let a_rise_setup = -(lo0 + offA1)*1e12
let a_rise_hold = (hi1 + offA2)*1e12
let a_fall_setup = -(lo2 + offA3)*1e12
let a_fall_hold = (hi3 + offA4)*1e12
let din_rise_setup = -(lo4 + offDIN0)*1e12
let din_rise_hold = (hi5 + offDIN1)*1e12
let din_fall_setup = -(lo6 + offDIN2)*1e12
let din_fall_hold = (hi7 + offDIN3)*1e12
alterparam tA1 = 50n
alterparam tA2 = 50n
alterparam tA3 = 50n
alterparam tA4 = 50n
alterparam tDIN0 = 50n
alterparam tDIN1 = 50n
alterparam tDIN2 = 50n
alterparam tDIN3 = 50n

* CE RISE SETUP
alterparam v0WE = $&vd
alterparam v1WE = $&vd
alterparam v0CE = 0
alterparam v1CE = $&vd
let lo0 = -0.8n
let hi0 = 0.8n
let step = 0
while step < 7
  let mid0 = 22n + (lo0 + hi0)/2
  alterparam tCE = $&mid0
  reset
  tran 10p 26.5n 0 10p
  meas tran ob0 min v(PCB) from=23.5n to=25.8n
  if ob0 > 0.9*vd
    let lo0 = (lo0 + hi0)/2
  else
    let hi0 = (lo0 + hi0)/2
  end
  destroy all
  let step = step + 1
end
let ce_rise_setup = -(lo0 + offCE)*1e12
alterparam tCE = 50n

* WE RISE SETUP
alterparam v0CE = $&vd
alterparam v1CE = $&vd
alterparam v0WE = 0
alterparam v1WE = $&vd
let lo0 = -0.8n
let hi0 = 0.8n
let step = 0
while step < 7
  let mid0 = 22n + (lo0 + hi0)/2
  alterparam tWE = $&mid0
  reset
  tran 10p 26.5n 0 10p
  meas tran ob0 max v(WDEN) from=22n to=26n
  meas tran ox0 max v(SAE) from=22n to=26n
  if ob0 > 0.9*vd & ox0 < 0.1*vd
    let lo0 = (lo0 + hi0)/2
  else
    let hi0 = (lo0 + hi0)/2
  end
  destroy all
  let step = step + 1
end
let we_rise_setup = -(lo0 + offWE)*1e12
alterparam tWE = 50n

* CE RISE HOLD
alterparam v0WE = $&vd
alterparam v1WE = $&vd
alterparam v0CE = 0
alterparam v1CE = $&vd
let lo0 = -0.8n
let hi0 = 0.8n
let step = 0
while step < 7
  let mid0 = 22n + (lo0 + hi0)/2
  alterparam tCE = $&mid0
  reset
  tran 10p 26.5n 0 10p
  meas tran ob0 max v(PCB) from=22n to=26n
  if ob0 < 0.1*vd
    let hi0 = (lo0 + hi0)/2
  else
    let lo0 = (lo0 + hi0)/2
  end
  destroy all
  let step = step + 1
end
let ce_rise_hold = (hi0 + offCE)*1e12
alterparam tCE = 50n

* WE RISE HOLD
alterparam v0CE = $&vd
alterparam v1CE = $&vd
alterparam v0WE = 0
alterparam v1WE = $&vd
let lo0 = -0.8n
let hi0 = 0.8n
let step = 0
while step < 7
  let mid0 = 22n + (lo0 + hi0)/2
  alterparam tWE = $&mid0
  reset
  tran 10p 26.5n 0 10p
  meas tran ob0 max v(SAE) from=22n to=26n
  meas tran ox0 max v(WDEN) from=22n to=26n
  if ob0 > 0.9*vd & ox0 < 0.1*vd
    let hi0 = (lo0 + hi0)/2
  else
    let lo0 = (lo0 + hi0)/2
  end
  destroy all
  let step = step + 1
end
let we_rise_hold = (hi0 + offWE)*1e12
alterparam tWE = 50n

* CE FALL SETUP
alterparam v0WE = $&vd
alterparam v1WE = $&vd
alterparam v0CE = $&vd
alterparam v1CE = 0
let lo0 = -0.8n
let hi0 = 0.8n
let step = 0
while step < 7
  let mid0 = 22n + (lo0 + hi0)/2
  alterparam tCE = $&mid0
  reset
  tran 10p 26.5n 0 10p
  meas tran ob0 max v(PCB) from=22n to=26n
  if ob0 < 0.1*vd
    let lo0 = (lo0 + hi0)/2
  else
    let hi0 = (lo0 + hi0)/2
  end
  destroy all
  let step = step + 1
end
let ce_fall_setup = -(lo0 + offCE)*1e12
alterparam tCE = 50n

* WE FALL SETUP
alterparam v0CE = $&vd
alterparam v1CE = $&vd
alterparam v0WE = $&vd
alterparam v1WE = 0
let lo0 = -0.8n
let hi0 = 0.8n
let step = 0
while step < 7
  let mid0 = 22n + (lo0 + hi0)/2
  alterparam tWE = $&mid0
  reset
  tran 10p 26.5n 0 10p
  meas tran ob0 max v(SAE) from=22n to=26n
  meas tran ox0 max v(WDEN) from=22n to=26n
  if ob0 > 0.9*vd & ox0 < 0.1*vd
    let lo0 = (lo0 + hi0)/2
  else
    let hi0 = (lo0 + hi0)/2
  end
  destroy all
  let step = step + 1
end
let we_fall_setup = -(lo0 + offWE)*1e12
alterparam tWE = 50n

* CE FALL HOLD
alterparam v0WE = $&vd
alterparam v1WE = $&vd
alterparam v0CE = $&vd
alterparam v1CE = 0
let lo0 = -0.8n
let hi0 = 0.8n
let step = 0
while step < 7
  let mid0 = 22n + (lo0 + hi0)/2
  alterparam tCE = $&mid0
  reset
  tran 10p 26.5n 0 10p
  meas tran ob0 min v(PCB) from=23.5n to=25.8n
  if ob0 > 0.9*vd
    let hi0 = (lo0 + hi0)/2
  else
    let lo0 = (lo0 + hi0)/2
  end
  destroy all
  let step = step + 1
end
let ce_fall_hold = (hi0 + offCE)*1e12
alterparam tCE = 50n

* WE FALL HOLD
alterparam v0CE = $&vd
alterparam v1CE = $&vd
alterparam v0WE = $&vd
alterparam v1WE = 0
let lo0 = -0.8n
let hi0 = 0.8n
let step = 0
while step < 7
  let mid0 = 22n + (lo0 + hi0)/2
  alterparam tWE = $&mid0
  reset
  tran 10p 26.5n 0 10p
  meas tran ob0 max v(WDEN) from=22n to=26n
  meas tran ox0 max v(SAE) from=22n to=26n
  if ob0 > 0.9*vd & ox0 < 0.1*vd
    let hi0 = (lo0 + hi0)/2
  else
    let lo0 = (lo0 + hi0)/2
  end
  destroy all
  let step = step + 1
end
let we_fall_hold = (hi0 + offWE)*1e12
alterparam tWE = 50n

* WORST OF BOTH EDGES
let setup_a_ps = a_rise_setup
if a_fall_setup > setup_a_ps
  let setup_a_ps = a_fall_setup
end
let hold_a_ps = a_rise_hold
if a_fall_hold > hold_a_ps
  let hold_a_ps = a_fall_hold
end
let setup_din_ps = din_rise_setup
if din_fall_setup > setup_din_ps
  let setup_din_ps = din_fall_setup
end
let hold_din_ps = din_rise_hold
if din_fall_hold > hold_din_ps
  let hold_din_ps = din_fall_hold
end
let setup_ce_ps = ce_rise_setup
if ce_fall_setup > setup_ce_ps
  let setup_ce_ps = ce_fall_setup
end
let hold_ce_ps = ce_rise_hold
if ce_fall_hold > hold_ce_ps
  let hold_ce_ps = ce_fall_hold
end
let setup_we_ps = we_rise_setup
if we_fall_setup > setup_we_ps
  let setup_we_ps = we_fall_setup
end
let hold_we_ps = we_rise_hold
if we_fall_hold > hold_we_ps
  let hold_we_ps = we_fall_hold
end
print setup_ce_ps hold_ce_ps setup_we_ps hold_we_ps setup_a_ps hold_a_ps setup_din_ps hold_din_ps
print ce_rise_setup ce_rise_hold ce_fall_setup ce_fall_hold we_rise_setup we_rise_hold we_fall_setup we_fall_hold a_rise_setup a_rise_hold a_fall_setup a_fall_hold din_rise_setup din_rise_hold din_fall_setup din_fall_hold
.endc

.end
