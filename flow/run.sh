#!/usr/bin/env bash
# Controller through the stock OpenROAD flow on sky130hd, then timed one corner at a time
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/pintherm_ctrl/base
lib_dir=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib
: "${FLOW_HOME:?FLOW_HOME is not set}"

for tool in make openroad yosys klayout python3; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done

# Every run starts from the RTL, so the figures always belong to the sources as they are.
rm -rf "$work"
mkdir -p "$work/sta"

# ORFS leaves scratch files in the folder it runs in, so it runs inside build/flow.
echo "flow: running OpenROAD-flow-scripts, log in $work/make.log"
if ! (cd "$work" && TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 >make.log 2>&1); then
    tail -n 30 "$work/make.log" >&2
    echo "flow: OpenROAD-flow-scripts failed" >&2
    exit 1
fi

# corner name and Liberty
corners=(
    "slow sky130_fd_sc_hd__ss_n40C_1v60.lib"
    "fast sky130_fd_sc_hd__ff_n40C_1v95.lib"
    "typical sky130_fd_sc_hd__tt_025C_1v80.lib"
)
for entry in "${corners[@]}"; do
    read -r corner liberty <<<"$entry"
    if ! FLOW_CORNER=$corner FLOW_LIBERTY=$lib_dir/$liberty FLOW_RESULTS=$results \
            FLOW_SDC=$root/flow/constraint.sdc \
            openroad -no_init -no_splash -threads 1 -exit "$root/flow/sta.tcl" \
            >"$work/sta/$corner.rpt" 2>&1; then
        tail -n 20 "$work/sta/$corner.rpt" >&2
        echo "flow: timing at the $corner corner failed" >&2
        exit 1
    fi
done

python3 "$root/flow/metrics.py" \
    --timing "slow=$work/sta/slow.rpt" "fast=$work/sta/fast.rpt" \
    --power "typical=$work/sta/typical.rpt" \
    --route-log "$work/logs/sky130hd/pintherm_ctrl/base/5_2_route.log" \
    --drc-report "$work/reports/sky130hd/pintherm_ctrl/base/5_route_drc.rpt"
