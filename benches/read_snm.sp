PEAT read static noise margin, two half cells with the loop broken

* READ CONDITION
VDD VDD 0 {vdd}
VWL WL 0 {vdd}
VBL BL 0 {vdd}
VBLB BLB 0 {vdd}

* HALF CELLS
XTRUE XT YT BL WL VDD 0 peat_halfcell
XCOMP YC XC BLB WL VDD 0 peat_halfcell

* ROTATED SWEEP
* Each half cell input is its own output shifted by the sweep voltage, so both curves are
* walked along the same 45-degree line x - y = v(shift) and the square side is read directly.
VSHIFT SHIFT 0 0
ENEG NSHIFT 0 SHIFT 0 -1
ETRUE XT SHIFT YT 0 1
ECOMP YC NSHIFT XC 0 1

.control
dc VSHIFT -2 2 0.002
let side = v(yt) - v(xc) + v(shift)
* Points whose forced input leaves the rails lie outside the butterfly.
let inside = (v(xt) ge 0) * (v(xt) le v(vdd)) * (v(yc) ge 0) * (v(yc) le v(vdd))
let lobe_true = vecmax(side * inside)
let lobe_comp = vecmax(-side * inside)
let snm = 1000 * min(lobe_true, lobe_comp)
echo "snm_mv = $&snm"
.endc
.end
