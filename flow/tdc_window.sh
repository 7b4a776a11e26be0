#!/usr/bin/env bash
# ============================================================================
# tdc_window.sh   TDC sample window at ss, tt and ff, both codes
# ============================================================================
set -euo pipefail
export OMP_NUM_THREADS=1

root="$(cd "$(dirname "$0")/.." && pwd)"
out="${1:-$root/build/tdc_window}"
models="$PDK_ROOT/asap7/models"

# corner     model  vdd    temp  passives
corners=(
    "ss          SS     0.665  125   1.2"
    "tt          TT     0.700  25    1.0"
    "ff          FF     0.735  -40   0.8"
)

for line in "${corners[@]}"; do
    read -r corner model vdd temp scale <<< "$line"
    for code in 0 1; do
        run="$out/${corner}_code$code"
        mkdir -p "$run"
        printf 'osdi %s/osdi/bsimcmg.osdi\n' "$models" > "$run/.spiceinit"
        cat > "$run/corner.inc" <<INC
.include $models/ngspice/7nm_$model.pm
.param vdd = $vdd  rscale = $scale  cscale = $scale  cwire = 0.15e-15  code = $code
.temp $temp
INC
        (cd "$run" && ngspice -b "$root/flow/tdc_window_tb.sp" > run.log 2>&1)
        grep -E '^tdc_sample_(valid|lost)_ps = ' "$run/run.log" | sed "s/^/$corner code $code: /"
    done
done
