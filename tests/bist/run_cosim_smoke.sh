#!/usr/bin/env bash
# BIST co-simulation smoke runs

set -u
cd "$(dirname "$0")/../.."

library=build/bist/lds_bist_cosim.so
log_dir=build/bist/smoke
failures=0

fail() {
    echo "FAIL: $*"
    failures=$((failures + 1))
}

# Check the tools and the library
if ! command -v ngspice > /dev/null; then
    echo "FAIL: ngspice not found"
    exit 1
fi
if [ ! -f "$library" ]; then
    echo "FAIL: $library is missing, run make bist first"
    exit 1
fi
mkdir -p "$log_dir"

# Run one deck and compare its final state
run_deck() {
    local deck=$1 want_errors=$2 want_fail=$3
    local log="$log_dir/${deck%.sp}.log"
    local start end status errors done_value fail_value ce_value

    echo "cosim: running tests/cases/$deck"
    start=$(date +%s%N)
    timeout 300 ngspice -n -b "tests/cases/$deck" > "$log" 2>&1
    status=$?
    end=$(date +%s%N)
    echo "cosim: $deck finished in $(( (end - start) / 1000000 )) ms with status $status"

    if [ "$status" -ne 0 ]; then
        fail "$deck: ngspice exited with status $status (log in $log)"
        return
    fi

    # Fail on any ngspice message, since d_cosim reports a missing library or a
    # port mismatch without changing the exit status
    if grep -v '^errors = ' "$log" | grep -i -E 'error|warning|cannot|failed|abort'; then
        fail "$deck: ngspice reported a problem (log in $log)"
        return
    fi

    errors=$(sed -n 's/^errors = \([0-9]*\)$/\1/p' "$log")
    done_value=$(sed -n 's/^done = \([0-9]*\)$/\1/p' "$log")
    fail_value=$(sed -n 's/^fail = \([0-9]*\)$/\1/p' "$log")
    ce_value=$(sed -n 's/^ce = \([0-9]*\)$/\1/p' "$log")
    echo "cosim: $deck gives errors = ${errors:-none}, done = ${done_value:-none}, fail = ${fail_value:-none}, ce = ${ce_value:-none}"

    [ "$errors" = "$want_errors" ] || fail "$deck: errors should be $want_errors"
    [ "$done_value" = "1" ] || fail "$deck: done should be 1"
    [ "$fail_value" = "$want_fail" ] || fail "$deck: fail should be $want_fail"
    [ "$ce_value" = "0" ] || fail "$deck: ce should be 0 after done"
}

# Words hold alternating stripes, so Q at 0 fails half the bits of every read, 80 x 8
run_deck bist_cosim_smoke.sp 640 1

run_deck bist_cosim_unknown.sp 1280 1

# Q is 1 for elements 1 to 3 and 0 afterwards, and any constant Q fails half
# the bits of every read, 80 x 8; the change exercises the upper q_lo bits
run_deck bist_cosim_switch.sp 640 1

if [ "$failures" -ne 0 ]; then
    echo "cosim: $failures failure(s)"
    exit 1
fi
echo "cosim: all decks passed"
