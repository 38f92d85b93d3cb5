PEAT drawn array bitline capacitance

.include ../cells/peat_array.spice
.include ../cells/peat_bitcell.spice
.include ../cells/peat_halfcell.spice
.include ../cells/peat_precharge.spice
.include ../cells/peat_replica.spice

* SUPPLIES
VDD VDD 0 {vdd}
VPCB PCB 0 {vdd}
VRWL RWL 0 0

* BITLINES
* BL0 sits at mid-supply, where its junctions are near their average over a
* swing, and its AC current gives the capacitance. The other bitlines are held
* at VDD, as the precharge leaves them.
VBL0 BL0 0 DC {vdd/2} AC 1
VBLB0 BLB0 0 {vdd}
VBL1 BL1 0 {vdd}
VBLB1 BLB1 0 {vdd}
VBL2 BL2 0 {vdd}
VBLB2 BLB2 0 {vdd}
VBL3 BL3 0 {vdd}
VBLB3 BLB3 0 {vdd}
VBL4 BL4 0 {vdd}
VBLB4 BLB4 0 {vdd}
VBL5 BL5 0 {vdd}
VBLB5 BLB5 0 {vdd}
VBL6 BL6 0 {vdd}
VBLB6 BLB6 0 {vdd}
VBL7 BL7 0 {vdd}
VBLB7 BLB7 0 {vdd}
VBL8 BL8 0 {vdd}
VBLB8 BLB8 0 {vdd}
VBL9 BL9 0 {vdd}
VBLB9 BLB9 0 {vdd}
VBL10 BL10 0 {vdd}
VBLB10 BLB10 0 {vdd}
VBL11 BL11 0 {vdd}
VBLB11 BLB11 0 {vdd}
VBL12 BL12 0 {vdd}
VBLB12 BLB12 0 {vdd}
VBL13 BL13 0 {vdd}
VBLB13 BLB13 0 {vdd}
VBL14 BL14 0 {vdd}
VBLB14 BLB14 0 {vdd}
VBL15 BL15 0 {vdd}
VBLB15 BLB15 0 {vdd}

* WORDLINES, ALL OFF
VWL0 WL0 0 DC 0 AC 0
VWL1 WL1 0 0
VWL2 WL2 0 0
VWL3 WL3 0 0
VWL4 WL4 0 0
VWL5 WL5 0 0
VWL6 WL6 0 0
VWL7 WL7 0 0
VWL8 WL8 0 0
VWL9 WL9 0 0
VWL10 WL10 0 0
VWL11 WL11 0 0
VWL12 WL12 0 0
VWL13 WL13 0 0
VWL14 WL14 0 0
VWL15 WL15 0 0

XARRAY BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7
+ BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCB RWL RBL VDD 0 peat_array

.option klu
.ac lin 1 1meg 1meg

.control
run
let c_bl_ff = -imag(i(vbl0)) / (2 * pi * 1e6) * 1e15
print c_bl_ff
* WORDLINE
* WL0 at mid-supply with every bitline at VDD: its wire, the coupling to the
* bitlines and the 32 pass gates, half of them on, as a block bench without the
* cells must load the row driver.
op
let supply = v(vdd)
set vsup = $&supply
let level = v(vdd) / 2
set half = $&level
alter @vbl0[acmag] = 0
alter vbl0 dc = $vsup
alter vwl0 dc = $half
alter @vwl0[acmag] = 1
ac lin 1 1meg 1meg
let c_wl_ff = -imag(i(vwl0)) / (2 * pi * 1e6) * 1e15
print c_wl_ff
.endc

.end
