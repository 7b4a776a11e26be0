#!/usr/bin/env bash
# ============================================================================
# run.sh   Loop model build and tests
# ============================================================================

set -u

root="$(cd "$(dirname "$0")/../.." && pwd)"
work="$(mktemp -d "${TMPDIR:-/tmp}/tumvane_model.XXXXXX")"
trap 'rm -rf "$work"' EXIT
cd "$root"

# A build folder may be given, so that a trial build leaves build/model alone.
build="${MODEL_BUILD:-$root/build/model}"
model="$build/tumvane_model"
fit=tests/model/fit_made_up.txt
failed=0

report() {
    if [ "$2" = pass ]; then
        echo "PASS $1"
    else
        echo "FAIL $1"
        failed=$((failed + 1))
    fi
}

# value of one `name = value` line
figure() {
    awk -v name="$2" '$1 == name && $2 == "=" { print $3 }' "$1"
}

# true when awk finds the expression true of the numbers given
holds() {
    awk "BEGIN { exit !($1) }"
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

if make -C model BUILD="$build" > "$work/build.log" 2>&1 && [ -x "$model" ] && [ -x "$build/measure_test" ]; then
    report build pass
else
    tail -30 "$work/build.log"
    report build fail
fi

# ----------------------------------------------------------------------------
# Measurements on signals with known answers
# ----------------------------------------------------------------------------

if [ -x "$build/measure_test" ]; then
    timeout 120 "$build/measure_test" > "$work/measure.log" 2> "$work/measure.err"
    status=$?
    cat "$work/measure.log"
    grep -q '^FAIL' "$work/measure.log" && cat "$work/measure.err"
    failed=$((failed + $(grep -c '^FAIL' "$work/measure.log")))
    if [ "$status" -ne 0 ] && ! grep -q '^FAIL' "$work/measure.log"; then
        report measure_exit fail
    fi
else
    report measure fail
fi

# ----------------------------------------------------------------------------
# Planted slips in the measurements
# ----------------------------------------------------------------------------

# Each patch, applied to a copy, plants a slip that the named test must catch.
for patch in tests/model/planted/*.patch; do
    name=$(basename "$patch" .patch)
    caught=$(awk '/^Caught by: / { print $3; exit }' "$patch")
    copy="$work/planted_$name"
    mkdir -p "$copy/model"
    cp model/measure.cpp model/measure.h "$copy/model/"
    if [ -n "$caught" ] && patch -s -p1 -d "$copy" < "$patch" > "$copy/patch.log" 2>&1 &&
            ${CXX:-g++} -O2 -std=c++17 -I"$copy/model" -Imodel tests/model/measure_test.cpp "$copy/model/measure.cpp" \
                model/noise.cpp -o "$copy/measure_test" > "$copy/build.log" 2>&1; then
        timeout 120 "$copy/measure_test" > "$copy/test.log" 2>&1
        if grep -q "^FAIL $caught\$" "$copy/test.log"; then
            report "planted_${name}_caught_by_$caught" pass
        else
            report "planted_${name}_caught_by_$caught" fail
        fi
    else
        cat "$copy/patch.log" "$copy/build.log" 2>/dev/null | tail -20
        report "planted_$name" fail
    fi
done

# ----------------------------------------------------------------------------
# Fit file: strict reading and the period law
# ----------------------------------------------------------------------------

if timeout 60 "$model" fit --fit "$fit" > "$work/fit.out" 2>&1 &&
        [ "$(grep -c '^# *[0-9]\+ \+[0-7] \+[0-9]\+ \+[0-9]\+ \+[0-9]\+ \+[0-9]\+ \+[0-3] ' "$work/fit.out")" -eq \
          "$(grep -c '^dco ' "$fit")" ] && [ -n "$(figure "$work/fit.out" dco_fit_worst_residual_pct)" ]; then
    report fit_residual_every_point pass
else
    cat "$work/fit.out"
    report fit_residual_every_point fail
fi

# Points made from an exact law of shared ratios at wide 2 and 4 and 5 must
# fit to rounding, and wide 6 (no points) must extrapolate onto the law.
python3 - "$work/exact.txt" > "$work/exact_answer.txt" << 'PY'
import sys
def units(fine, ones, gain):
    total = 0
    for i in range(6):
        for j in range(5):
            total += (((fine >> i) & 1) if (gain >> j) & 1 else int(i == 5)) << (i + j)
    for k in range(3):
        for j in range(5):
            total += (int(ones > k) if (gain >> j) & 1 else int(k == 0)) << j
    return total
def frequency(wide, mid, narrow, fine, gain, ones):
    tau = 400e-12 * 0.87 ** (wide - 3)
    return 1.0 / (tau * (1 - 0.021 * mid - 0.0019 * narrow - 2.4e-5 * units(fine, ones, gain)))
lines = ["# Made-up test input: points of an exact period law", "corner tt", "f_ref_hz 250e6"]
for wide in (2, 4, 5):
    for mid, narrow, fine, gain, ones in [(8, 8, 32, 16, 1), (3, 8, 32, 16, 1), (12, 8, 32, 16, 1),
                                          (8, 1, 32, 16, 1), (8, 15, 32, 16, 1), (8, 8, 10, 16, 1),
                                          (8, 8, 60, 16, 1), (8, 8, 48, 9, 3)]:
        lines.append("dco %d %d %d %d %d %d %.12e" % (wide, mid, narrow, fine, gain, ones,
                                                       frequency(wide, mid, narrow, fine, gain, ones)))
lines += ["tdc_phase_ui " + " ".join("%.4f" % (k / 16) for k in range(16)), "ref_jitter_s 0",
          "ring_fm_white 0", "ring_fm_flicker 0", "bias_rel_white 0", "bias_rel_flicker 0", "bias_sensitivity 0.75"]
open(sys.argv[1], "w").write("\n".join(lines) + "\n")
print("%.4f" % (frequency(6, 8, 8, 32, 16, 1) * 1e-9))
PY
if timeout 60 "$model" fit --fit "$work/exact.txt" > "$work/exact.out" 2>&1 &&
        holds "$(figure "$work/exact.out" dco_fit_worst_residual_pct) < 1e-6" &&
        grep -q "^# *6  extrapolated .* $(cat "$work/exact_answer.txt")\$" "$work/exact.out"; then
    report fit_exact_law pass
else
    cat "$work/exact.out"
    report fit_exact_law fail
fi

# Each broken copy of the made-up file must be refused with its line named.
broken() {
    local name="$1" edit="$2" pattern="$3"
    sed "$edit" "$fit" > "$work/$name.txt"
    if timeout 60 "$model" fit --fit "$work/$name.txt" > "$work/$name.out" 2>&1; then
        report "$name" fail
    elif grep -q "$pattern" "$work/$name.out"; then
        report "$name" pass
    else
        cat "$work/$name.out"
        report "$name" fail
    fi
}

broken fit_unknown_key     '$a ring_fm_pink 3'                   "unknown key 'ring_fm_pink'"
broken fit_garbled_number  's/^ref_jitter_s .*/ref_jitter_s 4o-14/' "not a number: '4o-14'"
broken fit_missing_key     '/^bias_sensitivity/d'                "missing key 'bias_sensitivity'"
broken fit_repeated_key    '$a f_ref_hz 250e6'                   "'f_ref_hz' given twice"
broken fit_short_dco_line  '0,/^dco /s/^dco \(.*\) [^ ]*$/dco \1/' "dco needs 7 values"
broken fit_code_range      '0,/^dco /s/^dco  3 /dco  9 /'       "wide 9 outside 0 to 7"
broken fit_phase_count     's/^tdc_phase_ui \(.*\) [^ ]*$/tdc_phase_ui \1/' "tdc_phase_ui needs 16 values"
broken fit_phase_order     's/ 0.0630 / 0.1300 /'                "TDC phases must rise"
broken fit_one_wide_code   '/^dco  [45] /d'                      "two wide codes or more"
broken fit_dtc_short_line  '0,/^dtc_delay_s/s/^\(dtc_delay_s.*\) [^ ]*$/\1/' "dtc_delay_s needs a span code and 16 delays"
broken fit_dtc_order       's/^\(dtc_delay_s  *4 [^ ]*\) [^ ]*/\1 3.0e-11/' "dtc delays must rise with the dither code"
broken fit_dtc_span_code   's/^dtc_delay_s  *15 /dtc_delay_s 16 /'  "span 16 outside 0 to 15"
broken fit_dtc_repeated    's/^dtc_delay_s  *12 /dtc_delay_s 8 /'   "dtc_delay_s for span 8 given twice"
broken fit_dtc_span_order  's/^dtc_delay_s  *12 /dtc_delay_s 3 /'   "the dtc span must rise with the span code"

# The rows need the dtc's measured lines, the calibration can do without.
rows_refused() {
    local name="$1" edit="$2" pattern="$3"
    sed "$edit" "$fit" > "$work/$name.txt"
    if timeout 60 "$model" rows --fit "$work/$name.txt" --csv "$work/$name.csv" > "$work/$name.out" 2>&1; then
        report "$name" fail
    elif grep -q "$pattern" "$work/$name.out" && ! grep -v '^dco_fit_' "$work/$name.out" | grep -qE '^[a-z_0-9]+ = '; then
        report "$name" pass
    else
        cat "$work/$name.out"
        report "$name" fail
    fi
}

rows_refused rows_no_dtc_lines   '/^dtc_/d'                          "no dtc_delay_s lines"
rows_refused rows_one_dtc_line   '/^dtc_delay_s  *[48] /d;/^dtc_delay_s  *1[25] /d' "one dtc_delay_s line"
rows_refused rows_no_dtc_jitter  '/^dtc_jitter_s/d'                  "missing key 'dtc_jitter_s'"

sed '/^dtc_/d' "$fit" > "$work/no_dtc.txt"
if timeout 120 "$model" calibrate --fit "$work/no_dtc.txt" --n 16 > "$work/calibrate_no_dtc.out" 2>&1 &&
        grep -q "dtc as ideal" "$work/calibrate_no_dtc.out"; then
    report calibrate_without_dtc_lines pass
else
    tail -5 "$work/calibrate_no_dtc.out"
    report calibrate_without_dtc_lines fail
fi

if timeout 60 "$model" fit --fit "$work/none.txt" > "$work/none.out" 2>&1; then
    report fit_missing_file fail
else
    grep -q "cannot open the fit file" "$work/none.out" && report fit_missing_file pass || report fit_missing_file fail
fi

if ! timeout 60 "$model" calibrate --fit "$fit" --n 12x > "$work/option.out" 2>&1 &&
        ! timeout 60 "$model" calibrate --fit "$fit" --n 12 --colour red > "$work/option2.out" 2>&1; then
    report option_garbled pass
else
    report option_garbled fail
fi

# ----------------------------------------------------------------------------
# Phase step in lock: start error and the sign of the correction
# ----------------------------------------------------------------------------

# The error of a run with no offset is taken off, so that the drift of the
# preset codes does not mask the correction.
step_run() {
    timeout 60 "$model" step --fit "$fit" --codes 4,8,9,20,16,16 --step "$1" --start-phase 0.03 --cycles 12 \
        > "$work/step$1.out" 2>&1
}

step_case() {
    local name="$1" offset="$2" low="$3" high="$4"
    if step_run 0 && step_run "$offset"; then
        local start moved word
        start=$(figure "$work/step$offset.out" step_start_error_ui)
        moved=$(awk 'FNR == 1 { file++ } $1 == 5 && NF == 4 { value[file] = $3 } END { print value[2] - value[1] }' \
            "$work/step0.out" "$work/step$offset.out")
        word=$(awk '$1 == 0 && NF == 4 { print $4 }' "$work/step$offset.out")
        if holds "$start == $offset / 16 && $word == $offset && $moved > $low && $moved < $high"; then
            report "$name" pass
            return
        fi
    fi
    cat "$work/step$offset.out"
    report "$name" fail
}

# After five cycles the loop must have taken back a quarter of the step or
# more, and not run past it.
step_case step_positive 16  0     0.75
step_case step_negative -16 -0.75 0

# With the dither on, the step run's edges must give a spur read.
if timeout 60 "$model" step --fit "$fit" --codes 4,8,9,20,16,16 --step 16 --start-phase 0.03 --cycles 400 \
        --edges-out "$work/step_edges.txt" > "$work/step_edges.out" 2>&1 &&
        timeout 60 "$model" spur --edges "$work/step_edges.txt" --f-ref 250e6 > "$work/step_spur.out" 2>&1 &&
        holds "$(figure "$work/step_spur.out" reference_spur_dbc) < 0 && $(figure "$work/step_spur.out" reference_spur_dbc) > -200"; then
    report step_spur_with_dither pass
    grep reference_spur_dbc "$work/step_spur.out" | sed 's/^/  step run with the dither, made-up input: /'
else
    tail -5 "$work/step_edges.out" "$work/step_spur.out"
    report step_spur_with_dither fail
fi

# ----------------------------------------------------------------------------
# Idle tone with the dither off and on
# ----------------------------------------------------------------------------

# Every device noise is off, so with the dither off the quantized loop's limit
# cycle stands far above its floor, and with it on the floor is white.
if timeout 120 "$model" tone --fit "$fit" --dither off > "$work/tone_off.out" 2>&1 &&
        timeout 120 "$model" tone --fit "$fit" --dither on > "$work/tone_on.out" 2>&1 &&
        holds "$(figure "$work/tone_off.out" idle_tone_db) > 20 && $(figure "$work/tone_on.out" idle_tone_db) <= 10"; then
    report idle_tone_dither pass
else
    tail -5 "$work/tone_off.out" "$work/tone_on.out"
    report idle_tone_dither fail
fi
for state in off on; do
    echo "  dither $state, made-up input: idle_tone_db = $(figure "$work/tone_$state.out" idle_tone_db) at" \
         "$(figure "$work/tone_$state.out" idle_tone_mhz) MHz, idle_jitter_ps = $(figure "$work/tone_$state.out" idle_jitter_ps)"
done

# ----------------------------------------------------------------------------
# Spur read through the command line
# ----------------------------------------------------------------------------

python3 - "$work/edges.txt" << 'PY'
import math, sys
with open(sys.argv[1], "w") as out:
    for k in range(16 * 500):
        t = 2e-9 + k / 4e9
        out.write("%.15e\n" % (t + 0.05e-12 * math.sin(2 * math.pi * 250e6 * t + 1.0)))
PY
expected=$(awk 'BEGIN { printf "%.2f", 20 * log(3.141592653589793 * 4e9 * 0.05e-12) / log(10) }')
if timeout 60 "$model" spur --edges "$work/edges.txt" --f-ref 250e6 > "$work/spur.out" 2>&1 &&
        holds "($(figure "$work/spur.out" reference_spur_dbc)) - ($expected) < 0.05 && ($expected) - ($(figure "$work/spur.out" reference_spur_dbc)) < 0.05"; then
    report spur_command pass
else
    cat "$work/spur.out"
    report spur_command fail
fi

if timeout 60 "$model" spur --edges "$work/none.txt" --f-ref 250e6 > "$work/spur_none.out" 2>&1; then
    report spur_command_missing fail
else
    report spur_command_missing pass
fi

# ----------------------------------------------------------------------------
# Cold start at both ends and the model rows
# ----------------------------------------------------------------------------

# The made-up points put some G of 8 to 31 inside the calibration window of
# 2 MHz/LSB +-10 %, so a G read from the wrong register shows here.
for n in 12 16; do
    out="$work/calibrate$n.out"
    if timeout 120 "$model" calibrate --fit "$fit" --n "$n" > "$out" 2>&1 &&
            holds "$(figure "$out" lock_time_us) < 20 && $(figure "$out" gain) >= 8 && $(figure "$out" gain) <= 31" &&
            holds "$(figure "$out" kdco_mhz_per_lsb) > 1.8 && $(figure "$out" kdco_mhz_per_lsb) < 2.2" &&
            holds "$(figure "$out" dtw2) - $(figure "$out" dtw1) >= 32 && $(figure "$out" calibration_failed) == 0"; then
        report "calibrate_n$n" pass
    else
        tail -20 "$work/calibrate$n.out"
        report "calibrate_n$n" fail
    fi
done

if timeout 300 "$model" rows --fit "$fit" --csv "$work/noise.csv" > "$work/rows.out" 2>&1 &&
        ! grep -q ' = nan$' "$work/rows.out" && [ "$(wc -l < "$work/noise.csv")" -gt 40 ] &&
        holds "$(figure "$work/rows.out" model_cpu_s) < 60"; then
    report rows_made_up pass
else
    grep ' = ' "$work/rows.out"
    report rows_made_up fail
fi
grep -E '^[a-z_0-9]+ = ' "$work/rows.out" 2>/dev/null | sed 's/^/  made-up input: /'

# The quantized loop's bandwidth and peaking at N = 16, at 0.85, 1 and 1.15 of
# its K_DCO, against the sampled loop with one cycle of latency in closed form.
python3 - "$work/rows.out" > "$work/closed_form.out" << 'PY'
import cmath, math, re, sys
text = open(sys.argv[1]).read()
kdco = float(re.search(r"K_DCO at N = 16: ([0-9.]+) MHz/LSB", text).group(1)) * 1e6
alpha = 17.0
rho = 77 / 256
def closed_form(k):
    gain, last, peak = k / 250e6, 0.0, -99.0
    for step in range(4000):
        f = 1e5 * 10 ** (step / 1000)
        z = cmath.exp(2j * math.pi * f / 250e6)
        loop = (alpha + rho / (1 - 1 / z)) / z * gain / z / (1 - 1 / z)
        db = 20 * math.log10(abs(loop / (1 + loop)))
        peak = max(peak, db)
        if db < -3:
            return f, peak
for name, scale in (("", 1.0), ("_k85", 0.85), ("_k115", 1.15)):
    f, peak = closed_form(scale * kdco)
    print("bandwidth_high%s_mhz %.3f" % (name, f * 1e-6))
    print("peaking_high%s_db %.3f" % (name, peak))
PY
closed=pass
while read -r name expected; do
    value=$(figure "$work/rows.out" "$name")
    case "$name" in
        bandwidth*) holds "$value > 0.95 * $expected && $value < 1.05 * $expected" || closed=fail ;;
        peaking*)   holds "$value > $expected - 0.3 && $value < $expected + 0.3" || closed=fail ;;
    esac
    echo "  closed form: $name = $expected, model: ${value:-none}"
done < "$work/closed_form.out"
[ -s "$work/closed_form.out" ] || closed=fail

# the ring follows the reference at the lowest tone, in phase
lowest=$(awk '/transfer, N = 16$/ { getline; getline; print $4; exit }' "$work/rows.out")
echo "  phase of the transfer at the lowest tone: ${lowest:-none} degrees"
holds "${lowest:-999} > -20 && ${lowest:-999} < 20" || closed=fail
report bandwidth_closed_form "$closed"

[ "$failed" -eq 0 ]
