#!/usr/bin/env bash
# Control logic through the OpenROAD flow

set -euo pipefail

if [ "$#" -eq 0 ]; then
    echo "usage: flow/run_flow.sh SOURCE..." >&2
    exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/severn_ramp_logic/base
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PROJECT_ROOT=$root
export LOGIC_SOURCES="$*"
threads=${FLOW_THREADS:-2}

# Start from an empty work area
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work"/severn_ramp_logic.*
mkdir -p "$work"
cd "$work"

# Run every stage to the final report
echo "flow: synthesis to detailed routing on $threads threads, log in build/flow/flow.log"
status=0
/usr/bin/time -o "$work/flow_time.txt" -f "wall_s = %e
user_s = %U
system_s = %S" \
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="$threads" finish > "$work/flow.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    tail -30 "$work/flow.log" >&2
    echo "flow: the OpenROAD flow failed (exit $status), see build/flow/flow.log" >&2
    exit 1
fi
cat "$work/flow_time.txt"

# Copy the routed netlist, its parasitics and constraints to fixed names
for extension in v sdc odb spef; do
    test -s "$results/6_final.$extension" || { echo "flow: no 6_final.$extension" >&2; exit 1; }
done
cp "$results/6_final.v" "$work/severn_ramp_logic.v"
cp "$results/6_final.sdc" "$work/severn_ramp_logic.sdc"
cp "$results/6_final.spef" "$work/severn_ramp_logic.spef"
echo "flow: routed netlist build/flow/severn_ramp_logic.v, parasitics build/flow/severn_ramp_logic.spef"
