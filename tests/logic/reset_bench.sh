#!/usr/bin/env bash
# ============================================================================
# reset_bench.sh   Icarus reset test of the logic, as a sign-off bench
# ============================================================================
set -euo pipefail

root="$(cd "$(dirname "$0")/../.." && pwd)"
work="${SIGNOFF_DIR:-$(mktemp -d)}"
cd "$root"

iverilog -g2012 -o "$work/reset.vvp" tests/logic/reset_tb.sv tests/logic/dco_model.sv rtl/*.sv
timeout 600 vvp -n "$work/reset.vvp" > "$work/reset.log" 2>&1

# The figure is printed whatever the verdict. Any failed check, a run cut
# short, or no verdict at all ends the script with status 1.
grep -E '^reset_(unknown_outputs|lock_failures|release_errors) = [0-9]+$' "$work/reset.log"
grep -E '^FAIL ' "$work/reset.log" || true
grep -qE '^RESULT PASS reset$' "$work/reset.log"
