#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog

# Yosys's abc hangs in a long TMPDIR.
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-4}

fail() {
    tail -n 40 "$1"
    echo "$2, see $1" >&2
    exit 1
}

rm -rf "$work"
mkdir -p "$work/power"
cd "$work"

# FLOW
start=$(date +%s)
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" route > flow.log 2>&1 ||
    fail flow.log "flow failed"
routed=$(date +%s)

# ROUTED REPORT
export ROUTED_ODB=$work/results/sky130hd/hulda_logic/base/5_route.odb
export FLOW_SDC=$root/flow/hulda_logic.sdc
export FLOW_WORK=$work
openroad -exit -no_init -threads "$NUM_CORES" "$root/flow/report.tcl" > report.log 2>&1 ||
    fail report.log "routed report failed"

# ACTIVITY AND POWER
# The routed netlist runs in Icarus on the kit's cell models. FUNCTIONAL
# drops their timing checks, and UNIT_DELAY gives each flip-flop 1 ns from
# clock to Q, so that the zero-delay clock tree cannot race the data. The
# seeded code stream gives the power row's figure, and a run at code 63 the
# logic's share of the supply power at full code.
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s hulda_logic_power -o power/power.vvp \
    "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" hulda_logic.v "$root/tb/hulda_logic_power.sv" \
    > power/compile.log 2>&1 || fail power/compile.log "gate-level compile failed"
for run in power power_full_code; do
    mkdir -p "$run"
    option=$([ "$run" = power ] || echo --full-code)
    (cd "$root" && python3 -m hulda.flow --write-stimulus "$work/$run/stimulus.txt" $option)
    timeout 1800 vvp -n power/power.vvp +stimulus="$run/stimulus.txt" +vcd="$run/activity.vcd" \
        > "$run/simulation.log" 2>&1 || fail "$run/simulation.log" "gate-level simulation failed"
    POWER_FOLDER=$run openroad -exit -no_init -threads "$NUM_CORES" "$root/flow/power.tcl" > "$run.log" 2>&1 ||
        fail "$run.log" "power report failed"
done

printf 'runtime_s %d\nreport_s %d\n' $(( routed - start )) $(( $(date +%s) - routed )) > runtime.txt

# The last step, so that make takes a build as complete only when both the
# flow and its reports ended.
date -u +%FT%TZ > "$work/done.${ROUTE_ITERATIONS:-64}"
