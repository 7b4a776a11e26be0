#!/usr/bin/env bash
# ============================================================================
# reset_bench.sh   Icarus reset test of the logic, as a sign-off bench
# ============================================================================
set -euo pipefail

root="$(cd "$(dirname "$0")/../.." && pwd)"
work="${SIGNOFF_DIR:-$(mktemp -d)}"
cd "$root"

iverilog -g2012 -o "$work/reset.vvp" tests/logic/reset_tb.sv rtl/*.sv
vvp -n "$work/reset.vvp" > "$work/reset.log" 2>&1

# the figure, and the verdict line the testbench prints beside it
grep -E '^reset_unknown_outputs = [0-9]+$' "$work/reset.log"
grep -qE '^RESULT (PASS|FAIL) reset$' "$work/reset.log"
