.subckt peat_macro CLK CE WE A4 A3 A2 A1 A0 DIN7 DIN6 DIN5 DIN4 DIN3 DIN2 DIN1 DIN0 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 TPG TPU TCODE2 TCODE1 TCODE0 VDD VSS
Xcore CLK CE WE A4 A3 A2 A1 A0 DIN7 DIN6 DIN5 DIN4 DIN3 DIN2 DIN1 DIN0 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 TPG TPU TCODE2 TCODE1 TCODE0 VDD VDD VDD VDD VDD VDD VSS peat_core
.ends
