#!/bin/bash
# Correlator through the OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${FLOW_WORK:-build/flow}")
flow_home=${FLOW_HOME:-/opt/orfs/flow}
export RESULTS=$work/results/sky130hd/correlator/base
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
make_flow=(make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
           NUM_CORES="${NUM_CORES:-2}")
mkdir -p "$work"

# Run one step, logging to work/NAME.log, and show the log's end if it fails
step() {
    local name=$1
    shift
    echo "flow: $name"
    "$@" > "$work/$name.log" 2>&1 || { tail -30 "$work/$name.log"; echo "flow: $name failed"; exit 1; }
}

# Synthesise, place, route and finish, then check the GDS
step flow "${make_flow[@]}" finish
step drc "${make_flow[@]}" drc

# Write the netlist with power pins for the top-level LVS
step netlist openroad -no_init -exit "$root/flow/netlist.tcl"

# Time the routed design at each corner
for corner in slow fast; do
    CORNER=$corner step "sta_$corner" openroad -no_init -exit "$root/flow/sta.tcl"
done

# Record activity at 2.0 MHz and estimate the power from it
step activity_build iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$work/activity.vvp" \
    "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$RESULTS/6_final.v" \
    "$root/tests/rtl/correlator_tb.sv" "$root/flow/activity.v"
step activity vvp -n "$work/activity.vvp" +error_ppm=0 +stretch_ns=800 +vcd="$work/activity.vcd"
ACTIVITY=$work/activity.vcd step power openroad -no_init -exit "$root/flow/power.tcl"
echo "flow: done"
