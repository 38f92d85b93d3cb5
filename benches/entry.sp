* step generator entry into each test mode, codes in use and code 7, step bench loads
.include ../cells/peat_stepgen.spice
.include ../cells/peat_bitcell.spice
.include screen_codes.sp

* SUPPLIES
vsg VDDSG 0 {vdd}
vdd VDD 0 {vdd}

* TEST PINS
* The code is set 0.1 us before TPG rises and changes to the pull-up code as TPG falls,
* 0.5 us before TPU rises, as a tester sets it ahead of the mode pin.
.param code_pg={k_pg}
.param code_pu={k_pu}
vpg PGIN 0 PWL(0 0 0.5u 0 0.5001u {vdd} 8.5u {vdd} 8.5001u 0)
vpu PUIN 0 PWL(0 0 9u 0 9.0001u {vdd})
vc2 C2IN 0 PWL(0 0 0.4u 0 0.4001u {(floor(code_pg/4)-2*floor(code_pg/8))*vdd}
+ 8.5u {(floor(code_pg/4)-2*floor(code_pg/8))*vdd} 8.5001u {(floor(code_pu/4)-2*floor(code_pu/8))*vdd})
vc1 C1IN 0 PWL(0 0 0.4u 0 0.4001u {(floor(code_pg/2)-2*floor(code_pg/4))*vdd}
+ 8.5u {(floor(code_pg/2)-2*floor(code_pg/4))*vdd} 8.5001u {(floor(code_pu/2)-2*floor(code_pu/4))*vdd})
vc0 C0IN 0 PWL(0 0 0.4u 0 0.4001u {(code_pg-2*floor(code_pg/2))*vdd}
+ 8.5u {(code_pg-2*floor(code_pg/2))*vdd} 8.5001u {(code_pu-2*floor(code_pu/2))*vdd})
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

* The codes in use first, then code 7, the largest step, each from its own operating
* point, because an entry soon after another one passes its level by less.
foreach pass 0 1
  set tag = use
  if $pass = 1
    set tag = code7
    alterparam code_pg = 7
    alterparam code_pu = 7
    reset
    let code_pg = 7
    let code_pu = 7
  else
    let code_pg = kpg
    let code_pu = kpu
  end
  tran 20n 16.6u 0 50n
  let half = v(vdd)[0] / 2

  * Overshoot is how far the rail passes its final level after the header or footer lets
  * go, and the settle time runs from the mode pin to the last entry into 2 mV of it.
  meas tran final_pg find v(VWL) at=8.3u
  meas tran release_pg when v(xdut.release)=$&half rise=1 from=0.5u to=8.3u
  meas tran low_pg min v(VWL) from=$&release_pg to=8.3u
  let overshoot_pg_mv = max(0, final_pg - low_pg) * 1e3
  let outside_pg = (abs(v(VWL) - final_pg) gt 2m) * (time ge 0.5u) * (time le 8.3u)
  let settle_pg_us = (vecmax(outside_pg * time) - 0.5u) * 1e6
  let level_pg_mv = (final_pg - v(vdd)[0] * (1 - code_pg / 96)) * 1e3

  meas tran final_pu find v(VBLL) at=16.5u
  meas tran release_pu when v(xdut.release)=$&half rise=1 from=9u to=16.5u
  meas tran high_pu max v(VBLL) from=$&release_pu to=16.5u
  let overshoot_pu_mv = max(0, high_pu - final_pu) * 1e3
  let outside_pu = (abs(v(VBLL) - final_pu) gt 2m) * (time ge 9u) * (time le 16.5u)
  let settle_pu_us = (vecmax(outside_pu * time) - 9u) * 1e6
  let level_pu_mv = (final_pu - v(vdd)[0] * code_pu / 96) * 1e3

  echo "overshoot_pg_{$tag}_mv = $&overshoot_pg_mv"
  echo "overshoot_pu_{$tag}_mv = $&overshoot_pu_mv"
  echo "settle_pg_{$tag}_us = $&settle_pg_us"
  echo "settle_pu_{$tag}_us = $&settle_pu_us"
  echo "level_pg_{$tag}_mv = $&level_pg_mv"
  echo "level_pu_{$tag}_mv = $&level_pu_mv"
  if $pass = 0
    let overshoot = max(overshoot_pg_mv, overshoot_pu_mv)
    let settle = max(settle_pg_us, settle_pu_us)
    set overshoot_use = $&overshoot
    set settle_use = $&settle
  end
end
echo "k_pg = $&kpg"
echo "k_pu = $&kpu"
echo "settle_us = $settle_use"
echo "overshoot_mv = $overshoot_use"
.endc
.end
