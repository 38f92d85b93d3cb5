* step generator entry into each test mode at the codes in use and at code 7, step bench loads
.include ../cells/peat_stepgen.spice
.include ../cells/peat_bitcell.spice
.include screen_codes.sp

* SUPPLIES
vsg VDDSG 0 {vdd}
vdd VDD 0 {vdd}

* TEST PINS
* Each mode is entered for 8 us, first at its code in use and then at code 7, the
* largest step. The code pins move with the mode pin, as a tester sets them.
vpg PGIN 0 PWL(0 0 0.5u 0 0.5001u {vdd} 8.5u {vdd} 8.5001u 0
+ 17.5u 0 17.5001u {vdd} 25.5u {vdd} 25.5001u 0)
vpu PUIN 0 PWL(0 0 9u 0 9.0001u {vdd} 17u {vdd} 17.0001u 0
+ 26u 0 26.0001u {vdd} 34u {vdd} 34.0001u 0)
vc2 C2IN 0 PWL(0 0 0.5u 0 0.5001u {(floor(k_pg/4)-2*floor(k_pg/8))*vdd} 8.5u {(floor(k_pg/4)-2*floor(k_pg/8))*vdd}
+ 8.5001u 0 9u 0 9.0001u {(floor(k_pu/4)-2*floor(k_pu/8))*vdd} 17u {(floor(k_pu/4)-2*floor(k_pu/8))*vdd}
+ 17.0001u 0 17.5u 0 17.5001u {vdd} 34u {vdd} 34.0001u 0)
vc1 C1IN 0 PWL(0 0 0.5u 0 0.5001u {(floor(k_pg/2)-2*floor(k_pg/4))*vdd} 8.5u {(floor(k_pg/2)-2*floor(k_pg/4))*vdd}
+ 8.5001u 0 9u 0 9.0001u {(floor(k_pu/2)-2*floor(k_pu/4))*vdd} 17u {(floor(k_pu/2)-2*floor(k_pu/4))*vdd}
+ 17.0001u 0 17.5u 0 17.5001u {vdd} 34u {vdd} 34.0001u 0)
vc0 C0IN 0 PWL(0 0 0.5u 0 0.5001u {(k_pg-2*floor(k_pg/2))*vdd} 8.5u {(k_pg-2*floor(k_pg/2))*vdd}
+ 8.5001u 0 9u 0 9.0001u {(k_pu-2*floor(k_pu/2))*vdd} 17u {(k_pu-2*floor(k_pu/2))*vdd}
+ 17.0001u 0 17.5u 0 17.5001u {vdd} 34u {vdd} 34.0001u 0)
xbpg PGIN 0 0 VDD VDD TPG sky130_fd_sc_hd__buf_2
xbpu PUIN 0 0 VDD VDD TPU sky130_fd_sc_hd__buf_2
xbc2 C2IN 0 0 VDD VDD TCODE2 sky130_fd_sc_hd__buf_2
xbc1 C1IN 0 0 VDD VDD TCODE1 sky130_fd_sc_hd__buf_2
xbc0 C0IN 0 0 VDD VDD TCODE0 sky130_fd_sc_hd__buf_2

xdut TPG TPU TCODE2 TCODE1 TCODE0 VWL VBLL VDDSG 0 peat_stepgen

.include step_load.sp

.csparam kpg = {k_pg}
.csparam kpu = {k_pu}

.control
set num_threads=1
save v(VDD) v(VWL) v(VBLL) v(xdut.release)
tran 20n 34.5u 0 50n
let half = v(vdd)[0] / 2

* Overshoot is how far the rail passes its final level after the header or footer lets go,
* and the settle time runs from the mode pin to the last entry into 2 mV of the final level.
* PASS-GATE ENTRY, CODE IN USE
meas tran final_pg find v(VWL) at=8.3u
meas tran release_pg when v(xdut.release)=$&half rise=1 from=0.5u to=8.3u
meas tran low_pg min v(VWL) from=$&release_pg to=8.3u
let overshoot_pg_mv = max(0, final_pg - low_pg) * 1e3
let outside_pg = (abs(v(VWL) - final_pg) gt 2m) * (time ge 0.5u) * (time le 8.3u)
let settle_pg_us = (vecmax(outside_pg * time) - 0.5u) * 1e6
let level_pg_mv = (final_pg - v(vdd)[0] * (1 - kpg / 96)) * 1e3
echo "overshoot_pg_mv = $&overshoot_pg_mv"
echo "settle_pg_us = $&settle_pg_us"
echo "level_pg_mv = $&level_pg_mv"

* PULL-UP ENTRY, CODE IN USE
meas tran final_pu find v(VBLL) at=16.8u
meas tran release_pu when v(xdut.release)=$&half rise=1 from=9.0u to=16.8u
meas tran high_pu max v(VBLL) from=$&release_pu to=16.8u
let overshoot_pu_mv = max(0, high_pu - final_pu) * 1e3
let outside_pu = (abs(v(VBLL) - final_pu) gt 2m) * (time ge 9.0u) * (time le 16.8u)
let settle_pu_us = (vecmax(outside_pu * time) - 9.0u) * 1e6
let level_pu_mv = (final_pu - v(vdd)[0] * kpu / 96) * 1e3
echo "overshoot_pu_mv = $&overshoot_pu_mv"
echo "settle_pu_us = $&settle_pu_us"
echo "level_pu_mv = $&level_pu_mv"

* PASS-GATE ENTRY, CODE 7
meas tran final_pg7 find v(VWL) at=25.3u
meas tran release_pg7 when v(xdut.release)=$&half rise=1 from=17.5u to=25.3u
meas tran low_pg7 min v(VWL) from=$&release_pg7 to=25.3u
let overshoot_pg7_mv = max(0, final_pg7 - low_pg7) * 1e3
let outside_pg7 = (abs(v(VWL) - final_pg7) gt 2m) * (time ge 17.5u) * (time le 25.3u)
let settle_pg7_us = (vecmax(outside_pg7 * time) - 17.5u) * 1e6
let level_pg7_mv = (final_pg7 - v(vdd)[0] * (1 - 7 / 96)) * 1e3
echo "overshoot_pg7_mv = $&overshoot_pg7_mv"
echo "settle_pg7_us = $&settle_pg7_us"
echo "level_pg7_mv = $&level_pg7_mv"

* PULL-UP ENTRY, CODE 7
meas tran final_pu7 find v(VBLL) at=33.8u
meas tran release_pu7 when v(xdut.release)=$&half rise=1 from=26.0u to=33.8u
meas tran high_pu7 max v(VBLL) from=$&release_pu7 to=33.8u
let overshoot_pu7_mv = max(0, high_pu7 - final_pu7) * 1e3
let outside_pu7 = (abs(v(VBLL) - final_pu7) gt 2m) * (time ge 26.0u) * (time le 33.8u)
let settle_pu7_us = (vecmax(outside_pu7 * time) - 26.0u) * 1e6
let level_pu7_mv = (final_pu7 - v(vdd)[0] * 7 / 96) * 1e3
echo "overshoot_pu7_mv = $&overshoot_pu7_mv"
echo "settle_pu7_us = $&settle_pu7_us"
echo "level_pu7_mv = $&level_pu7_mv"

let overshoot_mv = max(max(overshoot_pg_mv, overshoot_pu_mv), max(overshoot_pg7_mv, overshoot_pu7_mv))
let settle_us = max(max(settle_pg_us, settle_pu_us), max(settle_pg7_us, settle_pu7_us))
echo "k_pg = $&kpg"
echo "k_pu = $&kpu"
echo "settle_us = $&settle_us"
echo "overshoot_mv = $&overshoot_mv"
.endc
.end
