#!/usr/bin/env bash
# ============================================================================
# selftests.sh   Known-answer self-tests of the sweep scripts
# ============================================================================

set -u
cd "$(dirname "$0")/../.."
status=0

for script in dco_sweep tdc_sweep; do
    log="$(mktemp)"
    if timeout 300 python3 "scripts/$script.py" --selftest > "$log" 2>&1; then
        echo "PASS ${script}_selftest"
    else
        cat "$log"
        echo "FAIL ${script}_selftest"
        status=1
    fi
    rm -f "$log"
done

exit $status
