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
source "$(dirname "${BASH_SOURCE[0]}")/figure.sh"

failures=$(figure failures "$build/cal_ctrl_tb.log")
unknown_outputs=$(figure unknown_outputs "$build/cal_ctrl_reset_tb.log")
echo "logic benches done: failures $failures, unknown outputs $unknown_outputs"
