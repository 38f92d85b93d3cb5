.subckt peat_buffer_p INP INN OUT EN VDD VSS
* ENABLE
XMIEN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIEP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* BIAS REFERENCE
XMSREF RTOP ENB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRREF RTOP VBN VSS sky130_fd_pr__res_high_po w=0.35 l=113 $ 10 uA into the diode at tt
XMB0 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ reference diode, 10 uA
XMB1 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBP VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 10 uA, replica of the tail
XMB4 VBPL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBPL VBPL VBPL VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1/80 of the output load

* CASCODE BIAS
* Each cascode gate comes from a replica diode stacked on a resistor, so the device under the cascode keeps I*R (0.35 V top, 0.33 V bottom) across it.
XRBPC VDD PCS VSS sky130_fd_pr__res_high_po w=0.35 l=70
XMBPC VBPC VBPC PCS VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMB2 VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB3 VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMBNC VBNC VBNC NCS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRBNC NCS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=65

* OFF STATE
XMOFF1 VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOFF2 VBNC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOFF3 VBP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOFF4 VBPC EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOFF5 VBPL EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOFF6 X ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the output device off

* FIRST STAGE
* The pair sits in its own well tied to its sources, which keeps its threshold low enough for the tail at 1.62 V.
XMTAIL CS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 10 uA
XM1 F1 INN CS CS sky130_fd_pr__pfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ 60 um2 for 0.76 mV sigma
XM2 F2 INP CS CS sky130_fd_pr__pfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ 60 um2 for 0.76 mV sigma
XMN1 F1 C1 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ mirror at the fold, 10 uA, long for low gm against the pair
XMN2 F2 C1 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ mirror at the fold, 10 uA, long for low gm against the pair
XMNC1 C1 VBNC F1 VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNC2 X VBNC F2 VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPC3 C1 VBPC T3 VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPC4 X VBPC T4 VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP3 T3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 5 uA
XMP4 T4 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 5 uA

* OUTPUT STAGE
XMOUT OUT X VSS VSS sky130_fd_pr__nfet_01v8 w=600 l=0.15 ad=174 as=174 pd=1201 ps=1201 $ wide for gain in triode, short for the highest threshold, which keeps X above the cascode
XMLOAD OUT VBPL VDD VDD sky130_fd_pr__pfet_01v8 w=800 l=0.5 ad=232 as=232 pd=1601 ps=1601 $ 0.8 mA, sources a whole flipped word at code 7
XCC X XZ sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ Miller, about 1 pF
XRZ XZ OUT VSS sky130_fd_pr__res_high_po w=0.35 l=2 $ nulling resistor
.ends peat_buffer_p
