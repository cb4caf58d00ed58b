#!/usr/bin/env bash
# BIST lint and testbench runs

set -u
cd "$(dirname "$0")/../.."

work=build/bist/testbench
rtl=(rtl/lds_bist.sv rtl/lds_bist_cosim.sv)
testbench=tests/bist/tb_lds_bist.sv
pass_line="bist testbench: all cases passed"
failures=0

fail() {
    echo "FAIL: $*"
    failures=$((failures + 1))
}

for tool in verilator iverilog vvp; do
    if ! command -v "$tool" > /dev/null; then
        echo "FAIL: $tool not found"
        exit 1
    fi
done
rm -rf "$work"
mkdir -p "$work"

# Check a simulation log for the pass line
check_run() {
    local name=$1 status=$2 log=$3
    if [ "$status" -ne 0 ]; then
        fail "$name exited with status $status (log in $log)"
    elif ! grep -q -x "$pass_line" "$log"; then
        fail "$name did not report a pass (log in $log)"
    else
        echo "testbench: $name passed"
    fi
}

# Lint the RTL
echo "testbench: linting the RTL with Verilator -Wall"
if timeout 120 verilator --lint-only -Wall --top-module lds_bist_cosim "${rtl[@]}" > "$work/lint.log" 2>&1; then
    echo "testbench: lint clean"
else
    cat "$work/lint.log"
    fail "Verilator lint"
fi

# Run under Icarus
echo "testbench: running under Icarus"
if timeout 120 iverilog -g2012 -Wall -Wno-timescale -o "$work/tb_lds_bist.vvp" \
        "$testbench" rtl/lds_bist.sv > "$work/icarus_build.log" 2>&1; then
    timeout 300 vvp -n "$work/tb_lds_bist.vvp" 2>&1 | tee "$work/icarus.log"
    check_run "Icarus testbench" "${PIPESTATUS[0]}" "$work/icarus.log"
else
    cat "$work/icarus_build.log"
    fail "Icarus build"
fi

# Run under Verilator, as d_cosim does
echo "testbench: building under Verilator"
if timeout 600 verilator --binary --timing -j 2 -Wno-ZERODLY --top-module tb_lds_bist \
        --Mdir "$work/verilator" "$testbench" rtl/lds_bist.sv > "$work/verilator_build.log" 2>&1; then
    echo "testbench: running under Verilator"
    timeout 300 "$work/verilator/Vtb_lds_bist" 2>&1 | tee "$work/verilator.log"
    check_run "Verilator testbench" "${PIPESTATUS[0]}" "$work/verilator.log"
else
    tail -n 40 "$work/verilator_build.log"
    fail "Verilator build"
fi

if [ "$failures" -ne 0 ]; then
    echo "testbench: $failures failure(s)"
    exit 1
fi
echo "testbench: all runs passed"
