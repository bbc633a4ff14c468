#!/bin/sh
# ------------------------------------------------------------------
# flow.sh  controller through the stock ORFS flow on sky130hd
# ------------------------------------------------------------------
set -u

root=$(pwd)
work=$root/build/flow
results=$work/results/sky130hd/controller/base
logs=$work/logs/sky130hd/controller/base
sdc=$root/flow/controller.sdc

rm -rf "$work"
mkdir -p "$work/tmp"
export TMPDIR="$work/tmp"

# ---------------------------------------------------------- flow
# One core, since the flow shares the machine with the analog benches.
if ! /usr/bin/time -f "%U %S" -o "$work/flow.time" \
        make -C "$FLOW_HOME" --no-print-directory \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        PROJECT_ROOT="$root" CONTROLLER_SDC="$sdc" NUM_CORES=1 \
        > "$work/flow.log" 2>&1; then
    tail -30 "$work/flow.log"
    echo "ORFS failed; log in $work/flow.log" >&2
    exit 1
fi

# ---------------------------------------------------------- timing
if ! FLOW_RESULTS=$results CONTROLLER_SDC=$sdc \
        /usr/bin/time -f "%U %S" -o "$work/report.time" \
        openroad -threads 1 -no_init -exit "$root/flow/report.tcl" \
        > "$work/report.log" 2>&1; then
    tail -30 "$work/report.log"
    echo "timing report failed; log in $work/report.log" >&2
    exit 1
fi

setup=$(sed -n 's/^setup_slack_ns = //p' "$work/report.log")
hold=$(sed -n 's/^hold_slack_ns = //p' "$work/report.log")
antennas=$(sed -n 's/^antenna_violations \([0-9][0-9]*\)$/\1/p' "$work/report.log")

# ---------------------------------------------------------- route check
# the detailed router's count after its last iteration
markers=$(python3 -c '
import json, sys
print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])
' "$logs/5_2_route.json")

if [ -z "$setup" ] || [ -z "$hold" ] || [ -z "$antennas" ] || [ -z "$markers" ]; then
    echo "a figure is missing; logs in $work" >&2
    exit 1
fi

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $((markers + antennas))"
cpu=$(cat "$work/flow.time" "$work/report.time" | awk '{ s += $1 + $2 } END { printf "%.0f", s }')
echo "flow and timing took $cpu CPU-seconds"
