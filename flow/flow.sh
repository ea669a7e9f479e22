#!/bin/bash
# ermhold_seq through the stock ORFS flow on sky130hd, then its worst slack and route violations
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
work=build/flow

orfs() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$root/$work" \
        ERMHOLD_ROOT="$root" "$@"
}

# A fresh run, so that no report of an earlier one is read
rm -rf "$work"
mkdir -p "$work"

if ! orfs finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log"
    echo "the flow failed, see $work/flow.log" >&2
    exit 1
fi

# Each corner on its own, in the flow's environment
orfs run RUN_SCRIPT="$root/flow/corners.tcl" > "$work/corners.log" 2>&1

python3 flow/figures.py "$work" "$work/corners.log"
