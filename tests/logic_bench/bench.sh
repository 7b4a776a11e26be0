#!/usr/bin/env bash
# ============================================================================
# bench.sh   Logic sign-off bench: reset test and the bench around the model
# ============================================================================
set -uo pipefail

root="$(cd "$(dirname "$0")/../.." && pwd)"
cd "$root"
status=0

bash tests/logic/reset_bench.sh || status=1

# DCO fit files measured on transistors, written by make dco-fits
shopt -s nullglob
fits=(tests/cases/dco_fit_*.txt)
if [ ${#fits[@]} -eq 0 ]; then
    echo "no DCO fit file in tests/cases" >&2
    exit 1
fi
bash tests/logic_bench/run.sh "${fits[@]}" || status=1
exit $status
