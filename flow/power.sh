#!/usr/bin/env bash
# ============================================================================
# power.sh   Logic power from the routed layout with lock-run activity
# ============================================================================

set -u -o pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
fit="$root/tests/cases/dco_fit_tt.txt"
divide=16
window=2048
platform="${FLOW_HOME:-/opt/orfs/flow}/platforms/asap7"

fail() {
    echo "power: $*" >&2
    exit 1
}

if [ $# -ne 3 ]; then
    echo "usage: flow/power.sh ODB SDC OUTDIR" >&2
    exit 2
fi
odb="$(realpath -e "$1" 2>/dev/null)" || fail "no routed database $1"
sdc="$(realpath -e "$2" 2>/dev/null)" || fail "no SDC $2"
[ -s "$odb" ] || fail "routed database $odb is empty"
[ -s "$sdc" ] || fail "SDC $sdc is empty"
mkdir -p "$3" || fail "cannot make $3"
out="$(cd "$3" && pwd)"
rm -f "$out"/lock.vcd "$out"/activity.vcd "$out"/pins.txt "$out"/*.log

for tool in make python3 openroad; do
    command -v "$tool" > /dev/null || fail "$tool is not on the path"
done
[ -d "$platform/lib/NLDM" ] || fail "no ASAP7 platform at $platform"

# CPU seconds of a command and its children, user plus system
TIMEFORMAT='%3U %3S'
cpu_of() {
    awk '{ printf "%.1f", $1 + $2 }' "$1"
}

# ----------------------------------------------------------------------------
# Traced lock run
# ----------------------------------------------------------------------------

{ time make -C "$root/tests/logic_power" > "$out/trace_build.log" 2>&1; } 2> "$out/trace_build.time"
status=$?
if [ $status -ne 0 ]; then
    tail -20 "$out/trace_build.log" >&2
    fail "traced logic build failed, see $out/trace_build.log"
fi

{ time timeout 300 "$root/build/logicbench_trace/lock_trace" --fit "$fit" --vcd "$out/lock.vcd" \
    --n "$divide" --window "$window" > "$out/lock_trace.log" 2>&1; } 2> "$out/lock_trace.time"
status=$?
cat "$out/lock_trace.log"
[ $status -eq 0 ] || fail "lock run failed (status $status)"
[ -s "$out/lock.vcd" ] || fail "lock run wrote no activity"

# ----------------------------------------------------------------------------
# OpenROAD on the routed database
# ----------------------------------------------------------------------------

# The flow's extracted parasitics are used when it wrote them beside the
# database, and the placement estimate otherwise.
spef="$(dirname "$odb")/6_final.spef"
if [ -s "$spef" ]; then
    echo "# power: parasitics extracted by the flow ($spef)"
else
    spef=""
    echo "# power: parasitics estimated from the placement with the platform's wire RC"
fi

{ time env POWER_ODB="$odb" POWER_SDC="$sdc" POWER_VCD="$out/lock.vcd" POWER_DIR="$out" \
    POWER_SPEF="$spef" POWER_TOOL="$root/flow/power_activity.py" PLATFORM_DIR="$platform" \
    timeout 900 openroad -no_init -exit "$root/flow/power.tcl" > "$out/power.log" 2>&1; } 2> "$out/power.time"
status=$?
if [ $status -ne 0 ] || ! grep -q '^== end ==$' "$out/power.log"; then
    tail -20 "$out/power.log" >&2
    fail "OpenROAD power step failed (status $status), see $out/power.log"
fi
[ -s "$out/activity.vcd" ] || fail "no flat activity file"

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

sed -n '/^== flatten ==$/,/^== annotation ==$/p' "$out/power.log" | grep -E '^[a-z_]+ = ' | sed 's/^/# power: /'
figures="$(python3 "$root/flow/power_activity.py" summary "$out/power.log")" || fail "power report not parsed"

echo "# power: activity of the window in lock, $window reference cycles at N = $divide, fit $(basename "$fit")"
echo "$figures"
echo "power_trace_build_cpu_s = $(cpu_of "$out/trace_build.time")"
echo "power_trace_run_cpu_s = $(cpu_of "$out/lock_trace.time")"
echo "power_openroad_cpu_s = $(cpu_of "$out/power.time")"
