* step buffer loop gain and phase margin, probe between OUT and INN

.param code=1 pgmode=1

vdd VDD 0 {vdd}

* MODE PINS
* pgmode=1 runs buffer_n with the footer on, pgmode=0 runs buffer_p with the header on.
vpgon PGIN 0 {pgmode*vdd}
vpuon PUIN 0 {(1-pgmode)*vdd}
vpuonb PUBIN 0 {pgmode*vdd}
xbpg PGIN 0 0 VDD VDD PGON sky130_fd_sc_hd__buf_2
xbpu PUIN 0 0 VDD VDD PUON sky130_fd_sc_hd__buf_2
xbpub PUBIN 0 0 VDD VDD PUONB sky130_fd_sc_hd__buf_2
vlad LADON 0 {vdd}
vladb LADONB 0 0

* LADDER AND TAP SELECTION
* Same ladder and mux switches as peat_stepgen, one switch of each mux closed.
xladder TOP1 TOP2 TOP3 TOP4 TOP5 TOP6 TOP7 BOT1 BOT2 BOT3 BOT4 BOT5 BOT6 BOT7 LADON LADONB VDD 0 peat_ladder
vselb1 SELB1 0 {(code==1) ? 0 : vdd}
vsel1 SEL1 0 {(code==1) ? vdd : 0}
xmmt1 TOP1 SELB1 INPN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmmb1 BOT1 SEL1 INPP 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
vselb7 SELB7 0 {(code==7) ? 0 : vdd}
vsel7 SEL7 0 {(code==7) ? vdd : 0}
xmmt7 TOP7 SELB7 INPN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmmb7 BOT7 SEL7 INPP 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwtapn INPN 0 20f
cwtapp INPP 0 20f

* BUFFERS WITH THE PROBE
* A 1 MH inductor closes each loop at DC and a 1 F capacitor injects the test signal at INN.
xbufn INPN INNN VWL PGON VDD 0 peat_buffer_n
xbufp INPP INNP VBLL PUON VDD 0 peat_buffer_p
lprn VWL INNN 1e6
cprn INNN SRCN 1
vprn SRCN 0 dc 0 ac {pgmode}
lprp VBLL INNP 1e6
cprp INNP SRCP 1
vprp SRCP 0 dc 0 ac {1-pgmode}

* RAIL LOADS
* Header, footer, decoupling and wire as in peat_stepgen.
xmhdr VWL PGON VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmftr VBLL PUONB 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmdcw1 0 VWL 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdcw2 0 VWL 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdcw3 0 VWL 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdcb1 VDD VBLL VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdcb2 VDD VBLL VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdcb3 VDD VBLL VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
cwvwl VWL 0 60f
cwvbll VBLL 0 60f

* WORDLINE DRIVERS ON VWL
vsel SELIN 0 0
xbsel SELIN 0 0 VDD VDD WLBAR sky130_fd_sc_hd__buf_2
xmwp0 WL WLBAR VWL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmwn0 WL WLBAR 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwl WL 0 40f
xmwp1 IWL1 VDD VWL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmwn1 IWL1 VDD 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmwp2 IWL2 VDD VWL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmwn2 IWL2 VDD 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmwp3 IWL3 VDD VWL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmwn3 IWL3 VDD 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmwp4 IWL4 VDD VWL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmwn4 IWL4 VDD 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmwp5 IWL5 VDD VWL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmwn5 IWL5 VDD 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmwp6 IWL6 VDD VWL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmwn6 IWL6 VDD 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmwp7 IWL7 VDD VWL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmwn7 IWL7 VDD 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmwp8 IWL8 VDD VWL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmwn8 IWL8 VDD 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmwp9 IWL9 VDD VWL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmwn9 IWL9 VDD 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmwp10 IWL10 VDD VWL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmwn10 IWL10 VDD 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmwp11 IWL11 VDD VWL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmwn11 IWL11 VDD 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmwp12 IWL12 VDD VWL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmwn12 IWL12 VDD 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmwp13 IWL13 VDD VWL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmwn13 IWL13 VDD 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmwp14 IWL14 VDD VWL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmwn14 IWL14 VDD 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmwp15 IWL15 VDD VWL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmwn15 IWL15 VDD 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WHOLE-WORD WRITE ON VBLL
* Stand-in for peat_write_driver and the bitcell, every cell flipped so that the rail sources current.
vst STIN 0 {vdd}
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

foreach mode 1 0
  set pmworst = 180
  set gworst = 200
  alterparam pgmode = $mode
  foreach k 1 7
    alterparam code = $k
    reset
    op
    ac dec 20 1 1g
    if $mode = 1
      let loopgain = -v(vwl)/v(innn)
    else
      let loopgain = -v(vbll)/v(innp)
    end
    let gdb = db(loopgain)
    let phase = 180/pi*cph(loopgain)
    meas ac gdc find gdb at=10
    meas ac fu when gdb=0
    meas ac phu find phase when gdb=0
    let pm = 180 + phu
    if $mode = 1
      echo "pm_pg{$k}_deg = $&pm"
      echo "gain_pg{$k}_db = $&gdc"
      let fum = fu/1e6
      echo "fu_pg{$k}_mhz = $&fum"
    else
      echo "pm_pu{$k}_deg = $&pm"
      echo "gain_pu{$k}_db = $&gdc"
      let fum = fu/1e6
      echo "fu_pu{$k}_mhz = $&fum"
    end
    if pm < $pmworst
      set pmworst = $&pm
    end
    if gdc < $gworst
      set gworst = $&gdc
    end
  end
  if $mode = 1
    echo "pm_pg_deg = $pmworst"
    echo "gain_pg_db = $gworst"
  else
    echo "pm_pu_deg = $pmworst"
    echo "gain_pu_db = $gworst"
  end
end
.endc
.end
