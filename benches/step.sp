* step generator output error at every code, both test modes
.include ../cells/peat_stepgen.spice

.param pg=0 pu=0 c2=0 c1=0 c0=0 flip=1

* SUPPLIES
* The step generator has its own source, so its current excludes the loads and the pin buffers.
vsg VDDSG 0 {vdd}
vdd VDD 0 {vdd}

* TEST PINS
vpg PGIN 0 {pg*vdd}
vpu PUIN 0 {pu*vdd}
vc2 C2IN 0 {c2*vdd}
vc1 C1IN 0 {c1*vdd}
vc0 C0IN 0 {c0*vdd}
xbpg PGIN 0 0 VDD VDD TPG sky130_fd_sc_hd__buf_2
xbpu PUIN 0 0 VDD VDD TPU sky130_fd_sc_hd__buf_2
xbc2 C2IN 0 0 VDD VDD TCODE2 sky130_fd_sc_hd__buf_2
xbc1 C1IN 0 0 VDD VDD TCODE1 sky130_fd_sc_hd__buf_2
xbc0 C0IN 0 0 VDD VDD TCODE0 sky130_fd_sc_hd__buf_2

xdut TPG TPU TCODE2 TCODE1 TCODE0 VWL VBLL VDDSG 0 peat_stepgen

* WORDLINE DRIVERS ON VWL
* One selected driver with its 40 fF wordline and 15 idle ones, as in the decoder.
vsel SELIN 0 0
xbsel SELIN 0 0 VDD VDD WLBAR sky130_fd_sc_hd__buf_2
xwp0 WL WLBAR VWL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwn0 WL WLBAR 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwl WL 0 40f
xwp1 IWL1 VDD VWL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwn1 IWL1 VDD 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwp2 IWL2 VDD VWL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwn2 IWL2 VDD 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwp3 IWL3 VDD VWL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwn3 IWL3 VDD 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwp4 IWL4 VDD VWL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwn4 IWL4 VDD 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwp5 IWL5 VDD VWL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwn5 IWL5 VDD 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwp6 IWL6 VDD VWL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwn6 IWL6 VDD 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwp7 IWL7 VDD VWL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwn7 IWL7 VDD 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwp8 IWL8 VDD VWL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwn8 IWL8 VDD 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwp9 IWL9 VDD VWL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwn9 IWL9 VDD 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwp10 IWL10 VDD VWL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwn10 IWL10 VDD 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwp11 IWL11 VDD VWL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwn11 IWL11 VDD 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwp12 IWL12 VDD VWL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwn12 IWL12 VDD 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwp13 IWL13 VDD VWL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwn13 IWL13 VDD 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwp14 IWL14 VDD VWL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwn14 IWL14 VDD 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwp15 IWL15 VDD VWL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwn15 IWL15 VDD 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WHOLE-WORD WRITE ON VBLL
* Stand-in until peat_write_driver and the bitcell exist: per bit a write-driver pull-down from
* VBLL to the bitline, the pass gate on the selected wordline, and the cell's pull-down and
* pull-up on the written node. flip=1 holds every cell flipped (pull-down on, the rail sources
* current), flip=0 holds it unflipped (pull-up on, the rail sinks current).
vst STIN 0 {flip*vdd}
xbst STIN 0 0 VDD VDD CG sky130_fd_sc_hd__buf_2
.subckt bitstandin VBLL WL CG VDD VSS
xwd BL VDD VBLL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cbl BL VSS 100f
xpg BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd Q CG VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xpu Q CG VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bitstandin
xbit0 VBLL WL CG VDD 0 bitstandin
xbit1 VBLL WL CG VDD 0 bitstandin
xbit2 VBLL WL CG VDD 0 bitstandin
xbit3 VBLL WL CG VDD 0 bitstandin
xbit4 VBLL WL CG VDD 0 bitstandin
xbit5 VBLL WL CG VDD 0 bitstandin
xbit6 VBLL WL CG VDD 0 bitstandin
xbit7 VBLL WL CG VDD 0 bitstandin

.control
set num_threads=1
set worst = 0

* PASS-GATE TEST
alterparam pg=1
alterparam pu=0
alterparam flip=1
foreach k 1 2 3 4 5 6 7
  let b2 = floor($k/4)
  let b1 = floor(($k - 4*b2)/2)
  let b0 = $k - 4*b2 - 2*b1
  alterparam c2 = $&b2
  alterparam c1 = $&b1
  alterparam c0 = $&b0
  reset
  op
  let err = 1000*(v(vwl) - v(vdd)*(1 - $k/96))
  let aerr = abs(err)
  if aerr > $worst
    set worst = $&aerr
  end
  echo "err_pg{$k}_mv = $&err"
end
let isg = -1e6*i(vsg)
echo "test_pg_ua = $&isg"

* PULL-UP TEST
* Flipped cells make the rail source current, unflipped ones make it sink current.
alterparam pg=0
alterparam pu=1
foreach k 1 2 3 4 5 6 7
  let b2 = floor($k/4)
  let b1 = floor(($k - 4*b2)/2)
  let b0 = $k - 4*b2 - 2*b1
  alterparam c2 = $&b2
  alterparam c1 = $&b1
  alterparam c0 = $&b0
  foreach state 1 0
    alterparam flip = $state
    reset
    op
    let err = 1000*(v(vbll) - v(vdd)*$k/96)
    let aerr = abs(err)
    if aerr > $worst
      set worst = $&aerr
    end
    if $state = 1
      echo "err_pu{$k}_mv = $&err"
      let iword = 8e6*@m.xbit0.xwd.msky130_fd_pr__nfet_01v8[id]
      echo "word_pu{$k}_ua = $&iword"
    else
      echo "err_pu{$k}_held_mv = $&err"
    end
  end
end
let isg = -1e6*i(vsg)
echo "test_pu_ua = $&isg"
echo "step_error_mv = $worst"

* NORMAL MODE
* Taken from a transient, since a failed operating point would silently become one.
alterparam pu=0
alterparam c2=0
alterparam c1=0
alterparam c0=0
alterparam flip=1
reset
tran 10n 4u
meas tran isupply avg i(vsg) from=3u to=4u
let normal = -1e6*isupply
echo "normal_ua = $&normal"
.endc
.end
