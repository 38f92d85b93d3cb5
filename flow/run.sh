#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

root=$PWD
work=$root/build/flow
export PEAT_ROOT=$root
export NUM_CORES=${NUM_CORES:-2}

# Yosys's ABC can hang under a long TMPDIR.
export TMPDIR=/tmp

fail() {
    echo "flow: $*" >&2
    exit 1
}

# CODES
k_pg=$(sed -n 's/^\.param k_pg=\([0-9]\+\)$/\1/p' benches/screen_codes.sp)
k_pu=$(sed -n 's/^\.param k_pu=\([0-9]\+\)$/\1/p' benches/screen_codes.sp)
[[ $k_pg =~ ^[0-9]+$ && $k_pu =~ ^[0-9]+$ ]] || fail "no k_pg and k_pu in benches/screen_codes.sp"
export VERILOG_TOP_PARAMS="K_PG $k_pg K_PU $k_pu"

# FLOW
rm -rf "$work"
mkdir -p "$work"
orfs=(make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")
"${orfs[@]}" finish > "$work/flow.log" 2>&1 || fail "stock flow failed, see build/flow/flow.log"
"${orfs[@]}" drc > "$work/drc.log" 2>&1 || fail "KLayout DRC failed, see build/flow/drc.log"

results=$work/results/sky130hd/peat_march/base
reports=$work/reports/sky130hd/peat_march/base
logs=$work/logs/sky130hd/peat_march/base
export PEAT_ODB=$results/6_final.odb
export PEAT_SDC=$root/flow/peat_march.sdc
[[ -f $PEAT_ODB ]] || fail "no 6_final.odb"

# VIOLATIONS
route=$(grep -o 'Number of violations = [0-9]\+' "$logs/5_2_route.log" | tail -1 | grep -o '[0-9]\+$') \
    || fail "no violation count in 5_2_route.log"
klayout=$(cat "$reports/6_drc_count.rpt") || fail "no 6_drc_count.rpt"
[[ $klayout =~ ^[0-9]+$ ]] || fail "KLayout DRC count unreadable: $klayout"
PEAT_REPORT=$work/final openroad -no_init -no_splash -exit -threads "$NUM_CORES" flow/checks.tcl > "$work/checks.log" 2>&1 \
    || fail "final checks failed, see build/flow/checks.log"
antenna=$(sed -n 's/^final_antenna_nets \([0-9]\+\)$/\1/p' "$work/checks.log")
[[ $antenna =~ ^[0-9]+$ ]] || fail "no antenna count in checks.log"
[[ -f $work/final_drc.rpt ]] || fail "no final_drc.rpt"
final=$(grep -c '^violation type' "$work/final_drc.rpt" || true)

# TIMING
number='-\?[0-9]\+\(\.[0-9]*\)\?\(e[-+]\?[0-9]\+\)\?'
setup=
hold=
for corner in slow fast; do
    case $corner in
        slow) lib=sky130_fd_sc_hd__ss_100C_1v60.lib rcx=max ;;
        fast) lib=sky130_fd_sc_hd__ff_n40C_1v95.lib rcx=min ;;
    esac
    PEAT_LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/$lib \
    PEAT_RCX=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.$rcx.calibre \
    PEAT_REPORT=$work/sta_$corner \
        openroad -no_init -no_splash -exit -threads "$NUM_CORES" flow/sta.tcl > "$work/sta_$corner.log" 2>&1 \
        || fail "timing at the $corner corner failed, see build/flow/sta_$corner.log"
    corner_setup=$(sed -n "s/^corner_setup_slack_ns \($number\)$/\1/p" "$work/sta_$corner.log")
    corner_hold=$(sed -n "s/^corner_hold_slack_ns \($number\)$/\1/p" "$work/sta_$corner.log")
    [[ -n $corner_setup && -n $corner_hold ]] || fail "no slack in sta_$corner.log"
    awk -v setup="$corner_setup" -v hold="$corner_hold" 'BEGIN { exit !(setup < 1e20 && hold < 1e20) }' \
        || fail "no constrained path at the $corner corner"
    echo "$corner: setup $corner_setup ns, hold $corner_hold ns" >> "$work/summary.txt"
    setup=$(awk -v a="$corner_setup" -v b="${setup:-$corner_setup}" 'BEGIN { print (a < b) ? a : b }')
    hold=$(awk -v a="$corner_hold" -v b="${hold:-$corner_hold}" 'BEGIN { print (a < b) ? a : b }')
done

# The router's last count and the check of the final database see the same wires.
routing=$((route > final ? route : final))
echo "route $route, final $final, antenna $antenna, klayout $klayout" >> "$work/summary.txt"
echo "violations = $((routing + antenna + klayout))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
