* trial
x1 A B BL WL VDD 0 peat_halfcell
vdd VDD 0 {vdd}
vwl WL 0 {vdd}
vbl BL 0 {vdd}
va A 0 0
.control
dc va 0 1.8 0.01
meas dc vm find v(B) at=0.9
print vm
.endc
.end
