* step buffer loop gain and phase margin, probe between OUT and INN
.include ../cells/peat_bitcell.spice
.include ../cells/peat_stepgen.spice

.param code=1 pgmode=1

vdd VDD 0 {vdd}

* MODE PINS
* pgmode=1 runs buffer_n with the header released and the footer on, pgmode=0 runs
* buffer_p with the header on and the footer released, as after the entry sequence.
vpgon PGIN 0 {pgmode*vdd}
vpuon PUIN 0 {(1-pgmode)*vdd}
xbpg PGIN 0 0 VDD VDD PGON sky130_fd_sc_hd__buf_2
xbpu PUIN 0 0 VDD VDD PUON sky130_fd_sc_hd__buf_2
xbhdr PGIN 0 0 VDD VDD HDROFF sky130_fd_sc_hd__buf_2
xbftr PGIN 0 0 VDD VDD FTRON sky130_fd_sc_hd__buf_2
vlad LADON 0 {vdd}
vladb LADONB 0 0

* LADDER AND TAP SELECTION
* Same ladder and mux switches as peat_stepgen, one switch of each mux closed.
xladder TOP1 TOP2 TOP3 TOP4 TOP5 TOP6 TOP7 BOT1 BOT2 BOT3 BOT4 BOT5 BOT6 BOT7 LADON LADONB VDD 0 peat_ladder
vselb1 SELB1 0 {(code==1) ? 0 : vdd}
vsel1 SEL1 0 {(code==1) ? vdd : 0}
xmmt1 TOP1 SELB1 INPN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmmb1 BOT1 SEL1 INPP 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
vselb7 SELB7 0 {(code==7) ? 0 : vdd}
vsel7 SEL7 0 {(code==7) ? vdd : 0}
xmmt7 TOP7 SELB7 INPN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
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

* RAIL LOAD
* Header, footer, decoupling and rail wires of the step generator itself.
xrails VWL VBLL HDROFF FTRON VDD 0 peat_stepgen_rails

* ROW DECODER ON VWL
* Row 0 selected with WLEN high, so one driver holds its wordline on VWL and 15 are idle.
vrow ROWIN 0 0
venable ENIN 0 {vdd}
xbrow ROWIN 0 0 VDD VDD ROW sky130_fd_sc_hd__buf_2
xben ENIN 0 0 VDD VDD WLEN sky130_fd_sc_hd__buf_2
xdecoder ROW ROW ROW ROW WLEN 0 VDD WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VWL VDD 0 peat_decoder
cwl1 WL1 0 40f
cwl2 WL2 0 40f
cwl3 WL3 0 40f
cwl4 WL4 0 40f
cwl5 WL5 0 40f
cwl6 WL6 0 40f
cwl7 WL7 0 40f
cwl8 WL8 0 40f
cwl9 WL9 0 40f
cwl10 WL10 0 40f
cwl11 WL11 0 40f
cwl12 WL12 0 40f
cwl13 WL13 0 40f
cwl14 WL14 0 40f
cwl15 WL15 0 40f

* The other eight cells of row 0 sit on the precharged columns, and the wire is the array's 80 um.
cwl0 WL0 0 16f

* WHOLE-WORD WRITE ON VBLL
* Eight write drivers write the word of data into row 0 through the column multiplexers.
* After the cells flip, their pull-downs draw current from the raised VBLL through the pass gates.
* Column 1 of every bit stays precharged, and its read switches hold the sense nodes there.
vdata DATAIN 0 0
xbdata DATAIN 0 0 VDD VDD DATA sky130_fd_sc_hd__buf_2
xbwd ENIN 0 0 VDD VDD WDEN sky130_fd_sc_hd__buf_2
xbwr ENIN 0 0 VDD VDD WR0 sky130_fd_sc_hd__buf_2
xbrd ENIN 0 0 VDD VDD RDB0 sky130_fd_sc_hd__buf_2
xdriver0 DATA WDEN W0 WB0 VBLL VDD 0 peat_write_driver
xmux0 BL0A BLB0A BL0B BLB0B SL0 SLB0 W0 WB0 RDB0 0 WR0 0 VDD 0 peat_colmux
xcell0 BL0A BLB0A WL0 VDD 0 peat_bitcell
xprecharge0a BL0A BLB0A VDD VDD peat_precharge
xprecharge0b BL0B BLB0B 0 VDD peat_precharge
xcell0b BL0B BLB0B WL0 VDD 0 peat_bitcell
xdriver1 DATA WDEN W1 WB1 VBLL VDD 0 peat_write_driver
xmux1 BL1A BLB1A BL1B BLB1B SL1 SLB1 W1 WB1 RDB0 0 WR0 0 VDD 0 peat_colmux
xcell1 BL1A BLB1A WL0 VDD 0 peat_bitcell
xprecharge1a BL1A BLB1A VDD VDD peat_precharge
xprecharge1b BL1B BLB1B 0 VDD peat_precharge
xcell1b BL1B BLB1B WL0 VDD 0 peat_bitcell
xdriver2 DATA WDEN W2 WB2 VBLL VDD 0 peat_write_driver
xmux2 BL2A BLB2A BL2B BLB2B SL2 SLB2 W2 WB2 RDB0 0 WR0 0 VDD 0 peat_colmux
xcell2 BL2A BLB2A WL0 VDD 0 peat_bitcell
xprecharge2a BL2A BLB2A VDD VDD peat_precharge
xprecharge2b BL2B BLB2B 0 VDD peat_precharge
xcell2b BL2B BLB2B WL0 VDD 0 peat_bitcell
xdriver3 DATA WDEN W3 WB3 VBLL VDD 0 peat_write_driver
xmux3 BL3A BLB3A BL3B BLB3B SL3 SLB3 W3 WB3 RDB0 0 WR0 0 VDD 0 peat_colmux
xcell3 BL3A BLB3A WL0 VDD 0 peat_bitcell
xprecharge3a BL3A BLB3A VDD VDD peat_precharge
xprecharge3b BL3B BLB3B 0 VDD peat_precharge
xcell3b BL3B BLB3B WL0 VDD 0 peat_bitcell
xdriver4 DATA WDEN W4 WB4 VBLL VDD 0 peat_write_driver
xmux4 BL4A BLB4A BL4B BLB4B SL4 SLB4 W4 WB4 RDB0 0 WR0 0 VDD 0 peat_colmux
xcell4 BL4A BLB4A WL0 VDD 0 peat_bitcell
xprecharge4a BL4A BLB4A VDD VDD peat_precharge
xprecharge4b BL4B BLB4B 0 VDD peat_precharge
xcell4b BL4B BLB4B WL0 VDD 0 peat_bitcell
xdriver5 DATA WDEN W5 WB5 VBLL VDD 0 peat_write_driver
xmux5 BL5A BLB5A BL5B BLB5B SL5 SLB5 W5 WB5 RDB0 0 WR0 0 VDD 0 peat_colmux
xcell5 BL5A BLB5A WL0 VDD 0 peat_bitcell
xprecharge5a BL5A BLB5A VDD VDD peat_precharge
xprecharge5b BL5B BLB5B 0 VDD peat_precharge
xcell5b BL5B BLB5B WL0 VDD 0 peat_bitcell
xdriver6 DATA WDEN W6 WB6 VBLL VDD 0 peat_write_driver
xmux6 BL6A BLB6A BL6B BLB6B SL6 SLB6 W6 WB6 RDB0 0 WR0 0 VDD 0 peat_colmux
xcell6 BL6A BLB6A WL0 VDD 0 peat_bitcell
xprecharge6a BL6A BLB6A VDD VDD peat_precharge
xprecharge6b BL6B BLB6B 0 VDD peat_precharge
xcell6b BL6B BLB6B WL0 VDD 0 peat_bitcell
xdriver7 DATA WDEN W7 WB7 VBLL VDD 0 peat_write_driver
xmux7 BL7A BLB7A BL7B BLB7B SL7 SLB7 W7 WB7 RDB0 0 WR0 0 VDD 0 peat_colmux
xcell7 BL7A BLB7A WL0 VDD 0 peat_bitcell
xprecharge7a BL7A BLB7A VDD VDD peat_precharge
xprecharge7b BL7B BLB7B 0 VDD peat_precharge
xcell7b BL7B BLB7B WL0 VDD 0 peat_bitcell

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
