* step generator output error at every code, both test modes
.include ../cells/peat_stepgen.spice
.include ../cells/peat_bitcell.spice

* Each code's operating point starts cold, and plain Newton failed there with the loop
* closed in every log read, so it goes straight to gmin stepping (same figures).
.option noopiter

* SUPPLIES
* The step generator has its own source, so its current excludes the loads and the pin buffers.
vsg VDDSG 0 {vdd}
vdd VDD 0 {vdd}

* TEST PINS
vpg PGIN 0 0
vpu PUIN 0 0
vc2 C2IN 0 0
vc1 C1IN 0 0
vc0 C0IN 0 0
xbpg PGIN 0 0 VDD VDD TPG sky130_fd_sc_hd__buf_2
xbpu PUIN 0 0 VDD VDD TPU sky130_fd_sc_hd__buf_2
xbc2 C2IN 0 0 VDD VDD TCODE2 sky130_fd_sc_hd__buf_2
xbc1 C1IN 0 0 VDD VDD TCODE1 sky130_fd_sc_hd__buf_2
xbc0 C0IN 0 0 VDD VDD TCODE0 sky130_fd_sc_hd__buf_2

xdut TPG TPU TCODE2 TCODE1 TCODE0 VWL VBLL VDDSG 0 peat_stepgen

.include step_load.sp

.control
set num_threads=1
set worst = 0

* The pins are altered between operating points rather than reset, which would
* expand the kit's models again at every code.
op
let supply = v(vdd)
set vsup = $&supply

* PASS-GATE TEST
alter vpg dc = $vsup
foreach k 1 2 3 4 5 6 7
  let b2 = floor($k/4)
  let b1 = floor(($k - 4*b2)/2)
  let b0 = $k - 4*b2 - 2*b1
  let level = b2*$vsup
  alter vc2 dc = $&level
  let level = b1*$vsup
  alter vc1 dc = $&level
  let level = b0*$vsup
  alter vc0 dc = $&level
  op
  let err = 1000*(v(vwl) - v(vdd)*(1 - $k/96))
  let aerr = abs(err)
  if aerr > $worst
    set worst = $&aerr
  end
  echo "err_pg{$k}_mv = $&err"
end
let isg = -1e6*i(vsg)
echo "test_pg_ua = $&isg"

* PULL-UP TEST
* The half-ones word loads VBLL through both bitline sides at once.
alter vpg dc = 0
alter vpu dc = $vsup
foreach k 1 2 3 4 5 6 7
  let b2 = floor($k/4)
  let b1 = floor(($k - 4*b2)/2)
  let b0 = $k - 4*b2 - 2*b1
  let level = b2*$vsup
  alter vc2 dc = $&level
  let level = b1*$vsup
  alter vc1 dc = $&level
  let level = b0*$vsup
  alter vc0 dc = $&level
  op
  let err = 1000*(v(vbll) - v(vdd)*$k/96)
  let aerr = abs(err)
  if aerr > $worst
    set worst = $&aerr
  end
  echo "err_pu{$k}_mv = $&err"
end
let isg = -1e6*i(vsg)
echo "test_pu_ua = $&isg"
echo "step_error_mv = $worst"

* NORMAL MODE
* Taken from a transient, since a failed operating point would silently become one.
alter vpu dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
alter vdata dc = 0
tran 10n 1u
meas tran isupply avg i(vsg) from=0.5u to=1u
let normal = -1e6*isupply
echo "normal_ua = $&normal"
.endc
.end
