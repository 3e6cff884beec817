#!/usr/bin/env bash
# Calibration logic through the OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$work"
work=$(cd "$work" && pwd)
if [ ! -f "${FLOW_HOME:-}/Makefile" ]; then
    echo "flow: FLOW_HOME does not hold the OpenROAD flow" >&2
    exit 1
fi

stage_dir=sky130hd/cal_ctrl/base
logs=$work/logs/$stage_dir
reports=$work/reports/$stage_dir
results=$work/results/$stage_dir

# Start from an empty run folder
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/gate"
rm -f "$work/flow.log" "$work/times.log" "$work/gate.log"
cd "$work"

# Run the flow a stage at a time
# yosys-abc hangs when TMPDIR is long, so it is set to /tmp.
export TMPDIR=/tmp
export PYTHONDONTWRITEBYTECODE=1
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage"
    TIMEFORMAT="$stage %R %U %S"
    if ! { time "${flow[@]}" "$stage" >> flow.log 2>&1; } 2>> times.log; then
        tail -n 30 flow.log >&2
        echo "flow: stage $stage failed, see $work/flow.log" >&2
        exit 1
    fi
    tail -n 1 times.log | awk '{printf "flow: %s took %.0f s wall, %.0f s CPU\n", $1, $2, $3 + $4}'
done
awk '{wall += $2; cpu += $3 + $4} END {printf "flow took %.0f s wall and %.0f s CPU in all\n", wall, cpu}' times.log

# Read the figures
# derate_pct sets the delay of the last cell arc on the worst path at each
# corner, as the flow timed it, against report_dcalc's delay of the same arc
# before the derate, both printed by flow/corner_report.tcl in the final step.
(cd "$root" && python3 -m measure.flow_figures "$logs/5_2_route.log" "$reports/6_corner_checks.rpt")

# Run the logic benches on the routed netlist
bash "$root/tb/run_gate.sh" "$results/6_final.v" "$work/gate" | tee "$work/gate.log"
for name in gate_failures gate_unknown_outputs; do
    if ! grep -qE "^$name = 0$" "$work/gate.log"; then
        echo "flow: the routed netlist fails the logic benches ($name)" >&2
        exit 1
    fi
done
echo "flow done in $work"
