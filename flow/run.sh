#!/usr/bin/env bash
# ishmarg control logic, stock ORFS flow
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh WORK_FOLDER" >&2
    exit 2
fi
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "$1")
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
flow_home=$(realpath -m "$FLOW_HOME")
platform=$flow_home/platforms/ihp-sg13g2
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Check the flow and the work folder
if [ ! -f "$flow_home/Makefile" ]; then
    echo "flow: no ORFS flow in $flow_home" >&2
    exit 1
fi
case "$work/" in
    "$flow_home"/*)
        echo "flow: work folder $work is inside $flow_home" >&2
        exit 1 ;;
esac

# Start from an empty run
# ORFS's make does not follow every input of a stage, so an old run is removed.
mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/ishmarg_ctrl_routed.v"
results=$work/results/ihp-sg13g2/ishmarg_ctrl/base

# Map the RTL with the project's own synthesis
echo "flow: mapping rtl/ishmarg_ctrl.sv"
make -C "$root" --no-print-directory build/ctrl/ishmarg_ctrl.v

# Place and route
echo "flow: ORFS through detailed routing in $work, log in $work/flow.log"
if ! make -C "$flow_home" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" FLOW_VARIANT=base CTRL_NETLIST="$root/build/ctrl/ishmarg_ctrl.v" \
        NUM_CORES="${NUM_CORES:-2}" route > "$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    echo "flow: ORFS stopped, see $work/flow.log" >&2
    exit 1
fi

# Write the routed netlist and check antennas
echo "flow: writing the routed netlist and checking antennas"
ROUTED_ODB=$results/5_route.odb ANTENNA_REPORT=$work/antenna.rpt ROUTED_NETLIST=$work/routed.v \
    openroad -no_init -exit "$root/flow/routed.tcl" > "$work/routed.log" 2>&1 \
    || { tail -n 20 "$work/routed.log" >&2; echo "flow: routed netlist failed" >&2; exit 1; }

# Time each corner on its own
for corner in slow_1p08V_125C fast_1p32V_m40C; do
    echo "flow: timing at $corner"
    TIMING_LIBERTY=$kit_lib/sg13g2_stdcell_$corner.lib ROUTED_ODB=$results/5_route.odb \
        CTRL_SDC_FILE=$root/flow/ishmarg_ctrl.sdc RCX_RULES=$platform/rcx_patterns.rules \
        TIMING_SPEF=$work/$corner.spef TIMING_REPORT=$work/timing_$corner.rpt \
        openroad -no_init -exit "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1 \
        || { tail -n 20 "$work/timing_$corner.log" >&2; echo "flow: timing at $corner failed" >&2; exit 1; }
done

# Figures
# The benches' netlist is published only once every figure is read.
cd "$root"
python3 -m ishmarg.flow \
    --timing "slow=$work/timing_slow_1p08V_125C.rpt" --timing "fast=$work/timing_fast_1p32V_m40C.rpt" \
    --route-report "$work/reports/ihp-sg13g2/ishmarg_ctrl/base/5_route_drc.rpt" \
    --route-log "$work/logs/ihp-sg13g2/ishmarg_ctrl/base/5_2_route.log" \
    --antenna-log "$work/routed.log"
mv "$work/routed.v" "$work/ishmarg_ctrl_routed.v"
echo "flow: wrote $work/ishmarg_ctrl_routed.v"
