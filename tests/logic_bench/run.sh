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

# every fit file must be there before anything is built or run
fits=()
for fit in "$@"; do
    if [ ! -r "$fit" ] || [ -d "$fit" ]; then
        echo "missing fit file: $fit" >&2
        exit 1
    fi
    fits+=("$(cd "$(dirname "$fit")" && pwd)/$(basename "$fit")")
done

mkdir -p "$build"
if ! make -C "$root/tests/logic_bench" > "$build/build.log" 2>&1; then
    tail -30 "$build/build.log" >&2
    echo "logic bench build failed, see $build/build.log" >&2
    exit 1
fi

# A run that times out or crashes did not complete, so its status is kept.
timeout 600 "$build/logic_bench" "${fits[@]}" | tee "$build/run.log"
