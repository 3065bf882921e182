#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

# Yosys's abc hangs in a long TMPDIR.
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-4}

rm -rf "$work"
mkdir -p "$work"
cd "$work"

start=$(date +%s)
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" route > flow.log 2>&1 || {
    tail -n 40 flow.log
    echo "flow failed, see $work/flow.log" >&2
    exit 1
}
echo "runtime_s $(( $(date +%s) - start ))" > runtime.txt

ROUTED_ODB=$work/results/sky130hd/hulda_logic/base/5_route.odb FLOW_SDC=$root/flow/hulda_logic.sdc \
    openroad -exit -no_init -threads "$NUM_CORES" "$root/flow/report.tcl" > report.log 2>&1 || {
    tail -n 40 report.log
    echo "routed report failed, see $work/report.log" >&2
    exit 1
}

# The last step, so that make takes a build as complete only when both the
# flow and its report ended.
date -u +%FT%TZ > "$work/done.${ROUTE_ITERATIONS:-0}"
