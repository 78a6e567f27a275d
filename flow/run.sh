#!/bin/sh
# Stock OpenROAD flow of slow_ebb_cal through the final reports, into build/flow.
# Extra arguments go to make, e.g. VERILOG_FILES=... for another copy of the RTL.
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"

# a fresh run every time
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"
cd "$work"

# abc keeps its temporary files in TMPDIR
export TMPDIR=/tmp
exec make --file="$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    "$@" finish
