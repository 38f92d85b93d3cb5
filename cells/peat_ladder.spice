.subckt peat_ladder TOP1 TOP2 TOP3 TOP4 TOP5 TOP6 TOP7 BOT1 BOT2 BOT3 BOT4 BOT5 BOT6 BOT7 EN ENB VDD VSS
* UPPER HALF
* 96 units of w=1 l=8 (about 3 kOhm each): 6 uA from the supply and 0.3 mV sigma at tap 7
XRU1 VDD TOP1 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU2 TOP1 TOP2 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU3 TOP2 TOP3 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU4 TOP3 TOP4 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU5 TOP4 TOP5 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU6 TOP5 TOP6 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU7 TOP6 TOP7 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU8 TOP7 NU8 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU9 NU8 NU9 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU10 NU9 NU10 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU11 NU10 NU11 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU12 NU11 NU12 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU13 NU12 NU13 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU14 NU13 NU14 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU15 NU14 NU15 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU16 NU15 NU16 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU17 NU16 NU17 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU18 NU17 NU18 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU19 NU18 NU19 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU20 NU19 NU20 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU21 NU20 NU21 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU22 NU21 NU22 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU23 NU22 NU23 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU24 NU23 NU24 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU25 NU24 NU25 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU26 NU25 NU26 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU27 NU26 NU27 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU28 NU27 NU28 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU29 NU28 NU29 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU30 NU29 NU30 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU31 NU30 NU31 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU32 NU31 NU32 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU33 NU32 NU33 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU34 NU33 NU34 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU35 NU34 NU35 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU36 NU35 NU36 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU37 NU36 NU37 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU38 NU37 NU38 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU39 NU38 NU39 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU40 NU39 NU40 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU41 NU40 NU41 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU42 NU41 NU42 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU43 NU42 NU43 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU44 NU43 NU44 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU45 NU44 NU45 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU46 NU45 NU46 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU47 NU46 NU47 VSS sky130_fd_pr__res_high_po w=1 l=8
XRU48 NU47 MIDT VSS sky130_fd_pr__res_high_po w=1 l=8

* MIDDLE SWITCH
* Its resistance only scales every tap by Ron/96R here. Both devices see about 0.9 V of drive with body effect, hence the width.
XMSWN MIDT EN MIDB VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMSWP MIDT ENB MIDB VDD sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58

* LOWER HALF
XRL1 MIDB NL47 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL2 NL47 NL46 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL3 NL46 NL45 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL4 NL45 NL44 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL5 NL44 NL43 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL6 NL43 NL42 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL7 NL42 NL41 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL8 NL41 NL40 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL9 NL40 NL39 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL10 NL39 NL38 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL11 NL38 NL37 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL12 NL37 NL36 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL13 NL36 NL35 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL14 NL35 NL34 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL15 NL34 NL33 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL16 NL33 NL32 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL17 NL32 NL31 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL18 NL31 NL30 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL19 NL30 NL29 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL20 NL29 NL28 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL21 NL28 NL27 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL22 NL27 NL26 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL23 NL26 NL25 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL24 NL25 NL24 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL25 NL24 NL23 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL26 NL23 NL22 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL27 NL22 NL21 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL28 NL21 NL20 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL29 NL20 NL19 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL30 NL19 NL18 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL31 NL18 NL17 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL32 NL17 NL16 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL33 NL16 NL15 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL34 NL15 NL14 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL35 NL14 NL13 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL36 NL13 NL12 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL37 NL12 NL11 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL38 NL11 NL10 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL39 NL10 NL9 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL40 NL9 NL8 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL41 NL8 BOT7 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL42 BOT7 BOT6 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL43 BOT6 BOT5 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL44 BOT5 BOT4 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL45 BOT4 BOT3 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL46 BOT3 BOT2 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL47 BOT2 BOT1 VSS sky130_fd_pr__res_high_po w=1 l=8
XRL48 BOT1 VSS VSS sky130_fd_pr__res_high_po w=1 l=8
.ends peat_ladder
