#!/usr/bin/env bash
# signoff reads every 'name = number' line on stdout as a figure, so the flow's output goes to build/flow/flow.log
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?set FLOW_HOME to the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?set PDK_ROOT to the folder that holds sky130A}"
jobs=${FLOW_JOBS:-2}
work=$PWD/build/flow
log=$work/flow.log
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/wake.mk" WORK_HOME="$work" FLOW_VARIANT=wake
      NUM_CORES="$jobs")

flow_variable() {
    "${orfs[@]}" -s "print-$1" 2>>"$log" | sed -n "s/^$1: //p"
}

rm -rf "$work"
mkdir -p "$work/timing"

# stock flow to the routed block
if ! "${orfs[@]}" finish > "$log" 2>&1; then
    echo "wake_flow: the OpenROAD flow failed, see $log" >&2
    tail -n 20 "$log" >&2
    exit 1
fi

results=$(flow_variable RESULTS_DIR)
logs=$(flow_variable LOG_DIR)
openroad=$(flow_variable OPENROAD_EXE)

# one corner a session
for corner in slow fast; do
    liberty=$(flow_variable "${corner^^}_LIB_FILES")
    if ! TIMING_CORNER=$corner TIMING_LIBERTY=$liberty TIMING_RESULTS=$results \
         TIMING_REPORT=$work/timing/$corner.txt \
         "$openroad" -exit -no_init -threads "$jobs" flow/wake_timing.tcl >> "$log" 2>&1; then
        echo "wake_flow: timing at the $corner corner failed, see $log" >&2
        exit 1
    fi
done

# figures
python3 tools/flow_figures.py --route "$logs/5_2_route.json" \
    --timing "$work/timing/slow.txt" "$work/timing/fast.txt"
