* step generator entry into each test mode at the codes in use, step bench loads
.include ../cells/peat_stepgen.spice
.include ../cells/peat_bitcell.spice
.include screen_codes.sp

* SUPPLIES
vsg VDDSG 0 {vdd}
vdd VDD 0 {vdd}

* TEST PINS
* The pass-gate test is entered at 0.5 us and left at 8.5 us, the pull-up test entered at
* 9 us. The code pins move with the mode pin, as a tester sets them.
vpg PGIN 0 PWL(0 0 0.5u 0 0.5001u {vdd} 8.5u {vdd} 8.5001u 0)
vpu PUIN 0 PWL(0 0 9u 0 9.0001u {vdd})
vc2 C2IN 0 PWL(0 0 0.5u 0 0.5001u {(floor(k_pg/4)-2*floor(k_pg/8))*vdd} 8.5u {(floor(k_pg/4)-2*floor(k_pg/8))*vdd}
+ 8.5001u 0 9u 0 9.0001u {(floor(k_pu/4)-2*floor(k_pu/8))*vdd})
vc1 C1IN 0 PWL(0 0 0.5u 0 0.5001u {(floor(k_pg/2)-2*floor(k_pg/4))*vdd} 8.5u {(floor(k_pg/2)-2*floor(k_pg/4))*vdd}
+ 8.5001u 0 9u 0 9.0001u {(floor(k_pu/2)-2*floor(k_pu/4))*vdd})
vc0 C0IN 0 PWL(0 0 0.5u 0 0.5001u {(k_pg-2*floor(k_pg/2))*vdd} 8.5u {(k_pg-2*floor(k_pg/2))*vdd}
+ 8.5001u 0 9u 0 9.0001u {(k_pu-2*floor(k_pu/2))*vdd})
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
tran 20n 16.5u 0 50n
let half = v(vdd)[0] / 2

* PASS-GATE ENTRY
* Overshoot is how far the rail passes its final level after the header lets go, and the
* settle time runs from TPG to the last entry into 2 mV of the final level.
meas tran final_pg find v(VWL) at=8.3u
meas tran release_pg when v(xdut.release)=$&half rise=1 from=0.5u to=8.3u
meas tran low_pg min v(VWL) from=$&release_pg to=8.3u
let overshoot_pg_mv = max(0, final_pg - low_pg) * 1e3
let outside_pg = (abs(v(VWL) - final_pg) gt 2m) * (time ge 0.5u) * (time le 8.3u)
let settle_pg_us = (vecmax(outside_pg * time) - 0.5u) * 1e6
let level_pg_mv = (final_pg - v(vdd)[0] * (1 - kpg / 96)) * 1e3

* PULL-UP ENTRY
meas tran final_pu find v(VBLL) at=16.3u
meas tran release_pu when v(xdut.release)=$&half rise=1 from=9u to=16.3u
meas tran high_pu max v(VBLL) from=$&release_pu to=16.3u
let overshoot_pu_mv = max(0, high_pu - final_pu) * 1e3
let outside_pu = (abs(v(VBLL) - final_pu) gt 2m) * (time ge 9u) * (time le 16.3u)
let settle_pu_us = (vecmax(outside_pu * time) - 9u) * 1e6
let level_pu_mv = (final_pu - v(vdd)[0] * kpu / 96) * 1e3

let overshoot_mv = max(overshoot_pg_mv, overshoot_pu_mv)
echo "k_pg = $&kpg"
echo "k_pu = $&kpu"
echo "overshoot_pg_mv = $&overshoot_pg_mv"
echo "overshoot_pu_mv = $&overshoot_pu_mv"
echo "settle_pg_us = $&settle_pg_us"
echo "settle_pu_us = $&settle_pu_us"
echo "level_pg_mv = $&level_pg_mv"
echo "level_pu_mv = $&level_pu_mv"
echo "overshoot_mv = $&overshoot_mv"
.endc
.end
