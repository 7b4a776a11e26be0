#!/usr/bin/env bash
# ============================================================================
# flow.sh   Stock ORFS flow of tumvane_ctrl and its figures
# ============================================================================
set -uo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
cd "$root"

fail() {
    echo "flow: $*" >&2
    exit 1
}

# ----------------------------------------------------------------------------
# Work folder and cores
# ----------------------------------------------------------------------------
# Under signoff the bench owns one core, passed as OMP_NUM_THREADS.
if [[ -n "${SIGNOFF_DIR:-}" ]]; then
    work="$SIGNOFF_DIR/flow"
    cores="${OMP_NUM_THREADS:?flow: OMP_NUM_THREADS is not set under signoff}"
else
    work="${FLOW_WORK:-$root/build/flow}"
    cores="${NUM_CORES:-$(nproc)}"
fi

flow_home="${FLOW_HOME:-/opt/orfs/flow}"
power_step="${FLOW_POWER_SCRIPT:-$root/flow/power.sh}"

[[ -f "$flow_home/Makefile" ]] || fail "no ORFS Makefile under $flow_home"
command -v openroad >/dev/null || fail "openroad is not on the path"
command -v yosys >/dev/null    || fail "yosys is not on the path"

# Every run starts from an empty folder, so no stage is taken from a stale run.
rm -rf "$work"
mkdir -p "$work"

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
# abc hangs with a long TMPDIR and no terminal type, so both are set here.
TMPDIR=/tmp TERM="${TERM:-xterm}" \
make -f "$flow_home/Makefile" \
    FLOW_HOME="$flow_home" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    TUMVANE_ROOT="$root" \
    WORK_HOME="$work" \
    NUM_CORES="$cores" \
    > "$work/flow.log" 2>&1 \
    || { tail -n 30 "$work/flow.log" >&2; fail "the ORFS flow failed, log in $work/flow.log"; }
