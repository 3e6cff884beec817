#!/usr/bin/env bash
# Calibration logic benches
set -euo pipefail

build=build/logic
mkdir -p "$build"

# Compile both benches
echo "compiling tb/cal_ctrl_tb.sv"
iverilog -g2012 -o "$build/cal_ctrl_tb.vvp" tb/cal_ctrl_tb.sv rtl/cal_ctrl.sv
echo "compiling tb/cal_ctrl_reset_tb.sv"
iverilog -g2012 -o "$build/cal_ctrl_reset_tb.vvp" tb/cal_ctrl_reset_tb.sv rtl/cal_ctrl.sv

# Run a bench and keep its log
run() {
    local name=$1
    echo "running $name"
    vvp -n "$build/$name.vvp" | tee "$build/$name.log"
}

run cal_ctrl_tb
run cal_ctrl_reset_tb

# Fail unless each bench printed its figure exactly once
figure() {
    local name=$1 log=$2 lines
    lines=$(grep -cE "^$name = [0-9]+$" "$log" || true)
    if [ "$lines" != 1 ]; then
        echo "error: $log has $lines '$name = N' lines" >&2
        exit 1
    fi
    grep -E "^$name = [0-9]+$" "$log" | sed "s/^$name = //"
}

failures=$(figure failures "$build/cal_ctrl_tb.log")
unknown_outputs=$(figure unknown_outputs "$build/cal_ctrl_reset_tb.log")
echo "logic benches done: failures $failures, unknown outputs $unknown_outputs"
