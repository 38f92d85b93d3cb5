.subckt peat_buffer_n INP INN OUT EN VDD VSS
* ENABLE
XMIEN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIEP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* BIAS REFERENCE
XMSREF RTOP ENB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRREF RTOP VBN VSS sky130_fd_pr__res_high_po w=0.35 l=113 $ 10 uA into the diode at tt
XMB0 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ reference diode, 10 uA
XMB1 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA, current of each top source
XMBP VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ replica of the top sources

* CASCODE BIAS
* Each cascode gate comes from a replica diode stacked on a resistor, so the device under the cascode keeps I*R (0.35 V top, 0.4 V bottom) across it.
XRBPC VDD PCS VSS sky130_fd_pr__res_high_po w=0.35 l=70
XMBPC VBPC VBPC PCS VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMB2 VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB3 VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMBNC VBNC VBNC NCS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRBNC NCS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=80

* OFF STATE
XMOFF1 VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOFF2 VBNC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOFF3 VBP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOFF4 VBPC EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOFF5 X EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the output device off

* FIRST STAGE
* INP sits on the output side, so it is the non-inverting input once the PMOS output stage inverts.
XMTAIL CS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA, low gm1 keeps code 7 stable on the rail capacitance
XM1 F1 INN CS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 um2 for 0.76 mV sigma
XM2 F2 INP CS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 um2 for 0.76 mV sigma
XMP1 F1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ long and strongly inverted, low gm against the pair
XMP2 F2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ long and strongly inverted, low gm against the pair
XMC1 C1 VBPC F1 VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMC2 X VBPC F2 VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNC3 C1 VBNC S3 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNC4 X VBNC S4 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN3 S3 C1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 5 uA at high overdrive, little offset
XMN4 S4 C1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 5 uA at high overdrive, little offset

* OUTPUT STAGE
XMOUT OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=150 l=0.35 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ near weak inversion at code 1 for 61.7 dB of loop gain at sf_hot
XMLOAD OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 uA, well above the rail leakage at ff_hot
XCC X XZ sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ Miller, about 1.35 pF, 61 deg at code 7 and ff_hot
XRZ XZ OUT VSS sky130_fd_pr__res_high_po w=0.35 l=12 $ nulling resistor, left-half-plane zero near the code 7 output pole
.ends peat_buffer_n
