#!/bin/bash
# Sequencer testbench and reset test in Icarus, printed as figures for signoff
set -euo pipefail
cd "$(dirname "$0")/.."

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

run_bench() {
    local name=$1 bench=$2
    iverilog -g2012 -Wall -Wno-timescale -o "$work/$name.vvp" rtl/ermhold_seq.sv "$bench"
    vvp -n "$work/$name.vvp" > "$work/$name.log"
}

# figure NAME LOG: the last value printed as "NAME = N", or a failure if there is none
figure() {
    local value
    value=$(sed -n "s/^$1 = \([0-9]\+\)$/\1/p" "$2" | tail -n 1)
    if [ -z "$value" ]; then
        echo "no $1 in $2" >&2
        exit 1
    fi
    echo "$value"
}

run_bench bench rtl/tb_ermhold_seq.sv
run_bench reset rtl/tb_ermhold_seq_reset.sv

bench_failures=$(figure failures "$work/bench.log")
run_in_reset=$(figure run_in_reset "$work/reset.log")
unknown_outputs=$(figure unknown_outputs "$work/reset.log")

grep -v -e '^\(checks\|init_rises\|valid_rises\|failures\) = ' -e '\$finish called' "$work/bench.log" | head -n 20 || true
grep ' during reset' "$work/reset.log" | head -n 5 || true

# run high during reset counts as a failure of the bench
echo "bench_checks = $(figure checks "$work/bench.log")"
echo "valid_rises = $(figure valid_rises "$work/bench.log")"
echo "run_in_reset = $run_in_reset"
echo "failures = $((bench_failures + run_in_reset))"
echo "unknown_outputs = $unknown_outputs"
