#!/usr/bin/env bash
# ============================================================================
# run.sh   Logic testbenches, lint and synthesis check
# ============================================================================

set -u

root="$(cd "$(dirname "$0")/../.." && pwd)"
work="$(mktemp -d "${TMPDIR:-/tmp}/tumvane_logic.XXXXXX")"
trap 'rm -rf "$work"' EXIT
cd "$root"

rtl=(rtl/*.sv)
passed=0
failed=0

report() {
    local name="$1" result="$2"
    if [ "$result" = pass ]; then
        passed=$((passed + 1))
        echo "PASS $name"
    else
        failed=$((failed + 1))
        echo "FAIL $name"
    fi
}

need() {
    command -v "$1" > /dev/null 2>&1 || { echo "missing tool: $1"; return 1; }
}

# ----------------------------------------------------------------------------
# Icarus benches
# ----------------------------------------------------------------------------
bench() {
    local name="$1"; shift
    local log="$work/$name.log"
    if ! need iverilog || ! need vvp; then
        report "$name" fail
        return
    fi
    if ! iverilog -g2012 -o "$work/$name.vvp" "$@" > "$log" 2>&1; then
        cat "$log"
        report "$name" fail
        return
    fi
    timeout 600 vvp -n "$work/$name.vvp" >> "$log" 2>&1
    grep -E '^(FAIL|[a-z_]+ = )' "$log" | head -40
    if grep -q "^RESULT PASS $name\$" "$log" && ! grep -q "^RESULT FAIL" "$log"; then
        report "$name" pass
    else
        report "$name" fail
    fi
}

bench reset        tests/logic/reset_tb.sv tests/logic/dco_model.sv "${rtl[@]}"
bench phase_detect tests/logic/phase_detect_tb.sv rtl/phase_detect.sv
bench phase_detect_moved -Pphase_detect_tb.PHI_CS_FIRST=6 -Pphase_detect_tb.PHI_CHS_FIRST=14 \
    tests/logic/phase_detect_tb.sv rtl/phase_detect.sv
bench latency      tests/logic/latency_tb.sv tests/logic/ring_model.sv "${rtl[@]}"
bench filter_mash  tests/logic/filter_mash_tb.sv rtl/loop_filter.sv rtl/mash11.sv
bench gain_decode  tests/logic/gain_decode_tb.sv rtl/gain_decode.sv
bench modulus      tests/logic/modulus_tb.sv tests/logic/ring_model.sv "${rtl[@]}"
bench tdc_sweep    tests/logic/tdc_sweep_tb.sv rtl/phase_detect.sv
bench lock_detect  tests/logic/lock_detect_tb.sv rtl/lock_detect.sv
bench dither       tests/logic/dither_tb.sv tests/logic/ring_model.sv "${rtl[@]}"
bench span_estimate tests/logic/span_estimate_tb.sv rtl/phase_detect.sv rtl/dither.sv

# ----------------------------------------------------------------------------
# Planted faults: each patch makes a copy of rtl/ wrong on purpose, and its
# testbench must fail on that copy
# ----------------------------------------------------------------------------
# planted PATCH TESTBENCH NAME RTL_FILES [OTHER_FILES...], RTL_FILES being
# "all" or one file of rtl/
planted() {
    local patch_name="$1" tb="$2" name="$3" sources="$4"; shift 4
    local copy="$work/planted_$patch_name"
    local log="$copy.log"
    mkdir -p "$copy"
    cp -r rtl "$copy/"
    if ! need patch || ! (cd "$copy" && patch -p1 -s < "$root/tests/logic/planted/$patch_name.patch") > "$log" 2>&1; then
        cat "$log"
        report "planted_$patch_name" fail
        return
    fi
    local files=("$copy/rtl/$sources")
    [ "$sources" = all ] && files=("$copy"/rtl/*.sv)
    if ! need iverilog || ! iverilog -g2012 -o "$copy/tb.vvp" "$tb" "$@" "${files[@]}" >> "$log" 2>&1; then
        cat "$log"
        report "planted_$patch_name" fail
        return
    fi
    timeout 600 vvp -n "$copy/tb.vvp" >> "$log" 2>&1
    # caught: the testbench ran to its verdict and failed
    if grep -q "^RESULT FAIL $name\$" "$log"; then
        echo "caught planted $patch_name: $(grep -m1 '^FAIL' "$log")"
        report "planted_$patch_name" pass
    else
        report "planted_$patch_name" fail
    fi
}

for patch_name in lock_without_count lock_quiet_past_ui lock_after_65; do
    planted "$patch_name" tests/logic/lock_detect_tb.sv lock_detect lock_detect.sv
done
for patch_name in dtc_code_slipped dtc_code_added; do
    planted "$patch_name" tests/logic/dither_tb.sv dither all tests/logic/ring_model.sv
done

# ----------------------------------------------------------------------------
# Start-up sequence on the behavioural oscillator, one case a run
# ----------------------------------------------------------------------------
coldstart_cases=(cold_start_tt cold_start_ss cold_start_ff_hot ring_dead ring_2n out_of_range
                 calibration_fails tracking registers span_trim span_trim_measured)

if need iverilog && need vvp && iverilog -g2012 -o "$work/coldstart.vvp" tests/logic/coldstart_tb.sv \
        tests/logic/dco_model.sv "${rtl[@]}" > "$work/coldstart_build.log" 2>&1; then
    for name in "${coldstart_cases[@]}"; do
        log="$work/$name.log"
        timeout 600 vvp -n "$work/coldstart.vvp" "+case=$name" > "$log" 2>&1
        grep -v 'finish called' "$log" | grep -v '^RESULT' | head -20
        if grep -q "^RESULT PASS $name\$" "$log" && ! grep -q "^RESULT FAIL" "$log"; then
            report "$name" pass
        else
            report "$name" fail
        fi
    done
else
    cat "$work/coldstart_build.log" 2>/dev/null
    for name in "${coldstart_cases[@]}"; do
        report "$name" fail
    done
fi

# ----------------------------------------------------------------------------
# Co-simulation wrapper: defaults build, presets reach the nodes in order
# ----------------------------------------------------------------------------
mkdir -p "$work/cosim_default" "$work/cosim"
: > "$work/cosim_default/preset.vh"
if need iverilog && iverilog -g2012 -I "$work/cosim_default" -o "$work/cosim_default/tumvane.vvp" \
        benches/cosim/tumvane_cosim.sv "${rtl[@]}" > "$work/cosim_default.log" 2>&1; then
    report cosim_build pass
else
    cat "$work/cosim_default.log" 2>/dev/null
    report cosim_build fail
fi

cat > "$work/cosim/preset.vh" << 'PRESET'
`define PRESET_N      12
`define PRESET_WIDE   6
`define PRESET_MID    3
`define PRESET_NARROW 1
`define PRESET_FINE   40
`define PRESET_FRAC   8
`define PRESET_GAIN   17
`define PRESET_SPAN   5
`define PRESET_CLOSE_CYCLE -1
PRESET
(cd "$work/cosim" && bench cosim -I "$work/cosim" "$root/tests/logic/cosim_tb.sv" \
    "$root/benches/cosim/tumvane_cosim.sv" "${rtl[@]/#/$root/}") > "$work/cosim_bench.out"
cat "$work/cosim_bench.out"
grep -q "^PASS cosim$" "$work/cosim_bench.out" && passed=$((passed + 1)) || failed=$((failed + 1))

# preset codes closed at once past the restart wait, as the loop bench runs them
mkdir -p "$work/cosim_close"
cat > "$work/cosim_close/preset.vh" << 'PRESET'
`define PRESET_N              14
`define PRESET_WIDE           3
`define PRESET_MID            9
`define PRESET_NARROW         13
`define PRESET_FINE           34
`define PRESET_FRAC           0
`define PRESET_GAIN           16
`define PRESET_RESTART_OFFSET 20
`define PRESET_CLOSE_CYCLE    0
`define PRESET_RESTART_WAIT   8
PRESET
(cd "$work/cosim_close" && bench cosim_close -I "$work/cosim_close" "$root/tests/logic/cosim_close_tb.sv" \
    "$root/tests/logic/dco_model.sv" "$root/benches/cosim/tumvane_cosim.sv" "${rtl[@]/#/$root/}") \
    > "$work/cosim_close_bench.out"
cat "$work/cosim_close_bench.out"
grep -q "^PASS cosim_close$" "$work/cosim_close_bench.out" && passed=$((passed + 1)) || failed=$((failed + 1))

# ----------------------------------------------------------------------------
# Lint and synthesis
# ----------------------------------------------------------------------------
if need verilator && verilator --lint-only --top-module tumvane_ctrl "${rtl[@]}" > "$work/lint.log" 2>&1; then
    report lint pass
else
    cat "$work/lint.log" 2>/dev/null
    report lint fail
fi

if need yosys && yosys -p "read_slang ${rtl[*]}; synth -top tumvane_ctrl; stat" > "$work/synth.log" 2>&1; then
    cells=$(grep -E '^ +[0-9]+ cells$' "$work/synth.log" | tail -1 | awk '{print $1}')
    echo "synth_cells = ${cells:-unknown}"
    if [ -n "$cells" ]; then report synth pass; else report synth fail; fi
else
    tail -20 "$work/synth.log" 2>/dev/null
    report synth fail
fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
