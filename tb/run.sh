#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/.."
work=${SIGNOFF_DIR:-build/march}
mkdir -p "$work"

fail() {
    echo "tb/run.sh: $1" >&2
    if [ -n "${2:-}" ] && [ -f "$2" ]; then
        tail -n 20 "$2" >&2
    fi
    exit 1
}

# CODES
codes=benches/screen_codes.sp
[ -f "$codes" ] || fail "$codes is missing"
k_pg=$(sed -n 's/^\.param k_pg=\([0-7]\)$/\1/p' "$codes")
k_pu=$(sed -n 's/^\.param k_pu=\([0-7]\)$/\1/p' "$codes")
[ -n "$k_pg" ] && [ -n "$k_pu" ] || fail "no k_pg or k_pu line in $codes"

# LINT
verilator --lint-only -Wall rtl/peat_march.sv > "$work/lint.log" 2>&1 \
    || fail "Verilator lint failed" "$work/lint.log"

# SELF-CHECKING BENCH
# The controller keeps its own default codes, so the bench fails if they
# differ from the chosen ones.
iverilog -g2012 -o "$work/bench.vvp" -s peat_march_tb \
    -P peat_march_tb.K_PG="$k_pg" -P peat_march_tb.K_PU="$k_pu" \
    rtl/peat_march.sv tb/peat_macro_model.sv tb/peat_march_tb.sv > "$work/bench_compile.log" 2>&1 \
    || fail "bench compile failed" "$work/bench_compile.log"
vvp -n "$work/bench.vvp" > "$work/bench.log" 2>&1 || fail "bench run failed" "$work/bench.log"

# RESET TEST
iverilog -g2012 -o "$work/reset.vvp" -s peat_march_reset_tb \
    rtl/peat_march.sv tb/peat_macro_model.sv tb/peat_march_reset_tb.sv > "$work/reset_compile.log" 2>&1 \
    || fail "reset test compile failed" "$work/reset_compile.log"
vvp -n "$work/reset.vvp" > "$work/reset.log" 2>&1 || fail "reset test run failed" "$work/reset.log"

# FIGURES
failures=$(grep -E '^failures = [0-9]+$' "$work/bench.log" || true)
unknown=$(grep -E '^unknown_outputs = [0-9]+$' "$work/reset.log" || true)
[ "$(printf '%s' "$failures" | grep -c .)" -eq 1 ] || fail "no single failures line" "$work/bench.log"
[ "$(printf '%s' "$unknown" | grep -c .)" -eq 1 ] || fail "no single unknown_outputs line" "$work/reset.log"
echo "$failures"
echo "$unknown"
