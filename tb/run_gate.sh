#!/usr/bin/env bash
# Calibration logic benches on a routed netlist
set -euo pipefail

if [ $# -lt 1 ] || [ $# -gt 2 ]; then
    echo "usage: $0 NETLIST [BUILD_FOLDER]" >&2
    exit 2
fi
netlist=$1
build=${2:-build/gate}
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
models=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog

for file in "$netlist" "$models/primitives.v" "$models/sky130_fd_sc_hd.v"; do
    if [ ! -f "$file" ]; then
        echo "gate benches: $file is missing" >&2
        exit 1
    fi
done
mkdir -p "$build"

# Compile both benches against the kit's cell models
# The models give flip-flops alone a delay. It is set to 10 ps because the
# benches check outputs 0.1 ns after reset and 1 ns after a clock edge, and
# the reset reaches an output through two flip-flops.
compile() {
    local name=$1
    echo "compiling tb/$name.sv on $netlist"
    iverilog -g2012 -DFUNCTIONAL '-DUNIT_DELAY=#0.01' -o "$build/$name.vvp" \
        "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$netlist" "$root/tb/$name.sv"
}

compile cal_ctrl_tb
compile cal_ctrl_reset_tb

# Run a bench and keep its log
# The bench's own figure lines stay in the log, so that the figures below are
# the only ones printed.
run() {
    local name=$1
    echo "running $name on the netlist"
    if ! vvp -n "$build/$name.vvp" > "$build/$name.log"; then
        echo "gate benches: $name stopped, see $build/$name.log" >&2
        exit 1
    fi
    grep -vE '^(failures|unknown_outputs) = ' "$build/$name.log" | sed 's/^/  /' || true
}

run cal_ctrl_tb
run cal_ctrl_reset_tb

# Fail unless each bench printed its figure exactly once
source "$(dirname "${BASH_SOURCE[0]}")/figure.sh"

failures=$(figure failures "$build/cal_ctrl_tb.log")
unknown_outputs=$(figure unknown_outputs "$build/cal_ctrl_reset_tb.log")
echo "gate_failures = $failures"
echo "gate_unknown_outputs = $unknown_outputs"
