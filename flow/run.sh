#!/usr/bin/env bash
# Routes ldo_ctrl with the stock OpenROAD flow and prints its violations and corner slacks
set -euo pipefail

cd "$(dirname "$0")/.."
root=$PWD
: "${FLOW_HOME:?FLOW_HOME must point to the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must point to the PDK}"

work=$root/build/flow
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
results=$work/results/sky130hd/ldo_ctrl/base
reports=$work/reports/sky130hd/ldo_ctrl/base
logs=$work/logs/sky130hd/ldo_ctrl/base

# Flow
# Every run starts afresh, so that no result of an earlier run is measured.
rm -rf "$work"
mkdir -p "$work/timing"

# The flow's KLayout deck asks for four threads: it runs from a copy on one
deck=$work/sky130hd.lydrc
sed 's/^threads(4)$/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$deck"
grep -q '^threads(1)$' "$deck" || { echo "run.sh: no thread count in the KLayout deck" >&2; exit 1; }

if ! make -C "$work" -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" KLAYOUT_DRC_FILE="$deck" \
        finish drc > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# Timing, one corner at a time
for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95; do
    name=${corner%%:*}
    if ! TIMING_LIBERTY=$lib/sky130_fd_sc_hd__${corner#*:}.lib \
            TIMING_ODB=$results/6_final.odb \
            TIMING_SPEF=$results/6_final.spef \
            TIMING_SDC=$root/flow/ldo_ctrl.sdc \
            openroad -exit -no_init -threads 3 "$root/flow/timing.tcl" \
            > "$work/timing/$name.rpt" 2>&1; then
        tail -n 20 "$work/timing/$name.rpt" >&2
        echo "run.sh: timing at the $name corner failed" >&2
        exit 1
    fi
    # OpenSTA only warns of an SDC name that matches nothing, or of a path it cannot time
    if grep -i -E 'warning|error' "$work/timing/$name.rpt" >&2; then
        echo "run.sh: timing at the $name corner warned, see $work/timing/$name.rpt" >&2
        exit 1
    fi
done

python3 "$root/scripts/flowmeas.py" \
    --route-json "$logs/5_2_route.json" \
    --finish-json "$logs/6_report.json" \
    --drc-db "$reports/6_drc.lyrdb" \
    --slow "$work/timing/slow.rpt" \
    --fast "$work/timing/fast.rpt"
