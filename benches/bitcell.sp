PEAT bitcell write margin against temperature and screen step

.include ../cells/peat_bitcell.spice

* SUPPLIES AND BITLINES
VDD VDD 0 {vdd}
VBL BL 0 {vdd}
VBLB BLB 0 {vdd}

* WORDLINE DRIVER
* Final decoder inverter with its PMOS source on VWL, input held by its NAND low.
VVWL VWL 0 {vdd}
VSEL SELB 0 0
XDRVP WL SELB VWL VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDRVN WL SELB 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWL WL 0 30.9f ; extracted wordline of the drawn array with its 16 cells, 31.6 fF at tt, less this cell

* CELL UNDER TEST
* The cell starts with a 1 (Q high), and BL is swept down until it flips.
XCELL BL BLB WL VDD 0 peat_bitcell
.nodeset v(xcell.q)={vdd} v(xcell.qb)=0

.control
* Codes chosen by this bench at tt, held fixed at every other corner
set k_pg_tt = 3
set k_pu_tt = 3

option temp=25
op
let vdd_level = v(vdd)
let code_step = vdd_level / 96
let wm_pg = vector(8)
let wm_cold = 0

* PASS-GATE STEPS AT 25 C
foreach code 0 1 2 3 4 5 6 7
  let vwl = op1.vdd_level * (1 - $code / 96)
  alter VVWL dc = $&vwl
  let top = op1.vdd_level
  dc VBL $&top 0 -0.0005
  meas dc wm find v(bl) when v(xcell.q)=v(xcell.qb)
  let op1.wm_pg[$code] = wm
end

* NORMAL MODE AT -40 C
alter VVWL dc = $&op1.vdd_level
option temp=-40
let top = op1.vdd_level
dc VBL $&top 0 -0.0005
meas dc wm find v(bl) when v(xcell.q)=v(xcell.qb)
let op1.wm_cold = wm

* NORMAL MODE OVER THE TEMPERATURE RANGE
set point = 0
foreach celsius -40 -15 0 25 50 85 125
  option temp=$celsius
  let top = op1.vdd_level
  dc VBL $&top 0 -0.0005
  meas dc wm find v(bl) when v(xcell.q)=v(xcell.qb)
  let wm_t = 1000 * wm
  echo "temp{$point}_c = $celsius"
  echo "wm_n_temp{$point}_mv = $&wm_t"
  let next = $point + 1
  set point = $&next
end
option temp=25
setplot op1

* CODES AND PREDICTED TRACKING
let wm_warm = wm_pg[0]
let cold_loss = wm_warm - wm_cold
let sensitivity = (wm_pg[0] - wm_pg[4]) / (4 * code_step)
* Each code is the lowest at which the test margin is at or below the cold margin.
let codes = vector(8)
let margin_pu = wm_warm - codes * code_step
let error_pg = abs(wm_pg - wm_cold)
let error_pu = abs(margin_pu - wm_cold)
let k_pg = 8
let k_pu = 8
foreach code 7 6 5 4 3 2 1
  if wm_pg[$code] le wm_cold
    let k_pg = $code
  end
  if margin_pu[$code] le wm_cold
    let k_pu = $code
  end
end
let track_pg = 1000 * error_pg[$k_pg_tt]
let track_pu = 1000 * error_pu[$k_pu_tt]

let wm_n_25_mv = 1000 * wm_warm
let wm_n_m40_mv = 1000 * wm_cold
let cold_loss_mv = 1000 * cold_loss
let wm_pg_k2_mv = 1000 * wm_pg[2]
let wm_pg_k3_mv = 1000 * wm_pg[3]
let wm_pg_k4_mv = 1000 * wm_pg[4]
echo "wm_n_25_mv = $&wm_n_25_mv"
echo "wm_n_m40_mv = $&wm_n_m40_mv"
echo "cold_loss_mv = $&cold_loss_mv"
echo "wm_pg_k2_mv = $&wm_pg_k2_mv"
echo "wm_pg_k3_mv = $&wm_pg_k3_mv"
echo "wm_pg_k4_mv = $&wm_pg_k4_mv"
echo "s_pg = $&sensitivity"
echo "k_pg = $&k_pg"
echo "k_pu = $&k_pu"
echo "track_pg_pred_mv = $&track_pg"
echo "track_pu_pred_mv = $&track_pu"
.endc
.end
