#!/usr/bin/env bash
# ============================================================================
# run.sh   Logic bench around the loop model
# ============================================================================

set -u -o pipefail

root="$(cd "$(dirname "$0")/../.." && pwd)"
build="$root/build/logicbench"

if [ $# -eq 0 ]; then
    echo "usage: tests/logic_bench/run.sh FIT_FILE..." >&2
    exit 2
fi

# A missing fit file is passed on unchanged, and the bench fails it as a case of
# its own while the other fits still run.
fits=()
for fit in "$@"; do
    if [ -f "$fit" ]; then
        fit="$(cd "$(dirname "$fit")" && pwd)/$(basename "$fit")"
    fi
    fits+=("$fit")
done

mkdir -p "$build"
# the sign-off script reads this run's count from run.log, so none is left from an earlier run
rm -f "$build/run.log"
if ! make -C "$root/tests/logic_bench" > "$build/build.log" 2>&1; then
    tail -30 "$build/build.log" >&2
    echo "logic bench build failed, see $build/build.log" >&2
    exit 1
fi

# A run that times out or crashes did not complete, so its status is kept.
timeout 600 "$build/logic_bench" "${fits[@]}" | tee "$build/run.log"
