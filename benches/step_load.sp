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

* WHOLE-WORD WRITE ON VBLL
* Eight write drivers write the word of data into row 0 through the column multiplexers.
* After the cells flip, their pull-downs draw current from the raised VBLL through the pass gates.
* Bits 0 to 3 take DATA and bits 4 to 7 its inverse, so every operating point loads VBLL
* through both bitline sides, four cells on each. Column 1 of every bit stays precharged.
vdata DATAIN 0 0
vdatab DATABIN 0 {vdd}
xbdata DATAIN 0 0 VDD VDD DATA sky130_fd_sc_hd__buf_2
xbdatab DATABIN 0 0 VDD VDD DATAB sky130_fd_sc_hd__buf_2
xbwd ENIN 0 0 VDD VDD WDEN sky130_fd_sc_hd__buf_2
xbwr ENIN 0 0 VDD VDD WR0 sky130_fd_sc_hd__buf_2
xbrd ENIN 0 0 VDD VDD RDB0 sky130_fd_sc_hd__buf_2
xdriver0 DATA WDEN W0 WB0 VBLL VDD 0 peat_write_driver
xmux0 BL0A BLB0A BL0B BLB0B SL0 SLB0 W0 WB0 RDB0 0 WR0 0 VDD 0 peat_colmux
xcell0 BL0A BLB0A WL0 VDD 0 peat_bitcell
xprecharge0a BL0A BLB0A VDD VDD peat_precharge
xprecharge0b BL0B BLB0B 0 VDD peat_precharge
xdriver1 DATA WDEN W1 WB1 VBLL VDD 0 peat_write_driver
xmux1 BL1A BLB1A BL1B BLB1B SL1 SLB1 W1 WB1 RDB0 0 WR0 0 VDD 0 peat_colmux
xcell1 BL1A BLB1A WL0 VDD 0 peat_bitcell
xprecharge1a BL1A BLB1A VDD VDD peat_precharge
xprecharge1b BL1B BLB1B 0 VDD peat_precharge
xdriver2 DATA WDEN W2 WB2 VBLL VDD 0 peat_write_driver
xmux2 BL2A BLB2A BL2B BLB2B SL2 SLB2 W2 WB2 RDB0 0 WR0 0 VDD 0 peat_colmux
xcell2 BL2A BLB2A WL0 VDD 0 peat_bitcell
xprecharge2a BL2A BLB2A VDD VDD peat_precharge
xprecharge2b BL2B BLB2B 0 VDD peat_precharge
xdriver3 DATA WDEN W3 WB3 VBLL VDD 0 peat_write_driver
xmux3 BL3A BLB3A BL3B BLB3B SL3 SLB3 W3 WB3 RDB0 0 WR0 0 VDD 0 peat_colmux
xcell3 BL3A BLB3A WL0 VDD 0 peat_bitcell
xprecharge3a BL3A BLB3A VDD VDD peat_precharge
xprecharge3b BL3B BLB3B 0 VDD peat_precharge
xdriver4 DATAB WDEN W4 WB4 VBLL VDD 0 peat_write_driver
xmux4 BL4A BLB4A BL4B BLB4B SL4 SLB4 W4 WB4 RDB0 0 WR0 0 VDD 0 peat_colmux
xcell4 BL4A BLB4A WL0 VDD 0 peat_bitcell
xprecharge4a BL4A BLB4A VDD VDD peat_precharge
xprecharge4b BL4B BLB4B 0 VDD peat_precharge
xdriver5 DATAB WDEN W5 WB5 VBLL VDD 0 peat_write_driver
xmux5 BL5A BLB5A BL5B BLB5B SL5 SLB5 W5 WB5 RDB0 0 WR0 0 VDD 0 peat_colmux
xcell5 BL5A BLB5A WL0 VDD 0 peat_bitcell
xprecharge5a BL5A BLB5A VDD VDD peat_precharge
xprecharge5b BL5B BLB5B 0 VDD peat_precharge
xdriver6 DATAB WDEN W6 WB6 VBLL VDD 0 peat_write_driver
xmux6 BL6A BLB6A BL6B BLB6B SL6 SLB6 W6 WB6 RDB0 0 WR0 0 VDD 0 peat_colmux
xcell6 BL6A BLB6A WL0 VDD 0 peat_bitcell
xprecharge6a BL6A BLB6A VDD VDD peat_precharge
xprecharge6b BL6B BLB6B 0 VDD peat_precharge
xdriver7 DATAB WDEN W7 WB7 VBLL VDD 0 peat_write_driver
xmux7 BL7A BLB7A BL7B BLB7B SL7 SLB7 W7 WB7 RDB0 0 WR0 0 VDD 0 peat_colmux
xcell7 BL7A BLB7A WL0 VDD 0 peat_bitcell
xprecharge7a BL7A BLB7A VDD VDD peat_precharge
xprecharge7b BL7B BLB7B 0 VDD peat_precharge
