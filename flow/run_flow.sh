#!/bin/bash
# Usage: run_flow.sh NAME DESIGN WORK [--area], with flow/NAME.mk and flow/NAME.sdc
set -euo pipefail

name=$1
design=$2
work=$3
area=${4:-}
if [ -n "$area" ] && [ "$area" != --area ]; then
    echo "run_flow.sh: unknown option $area" >&2
    exit 2
fi
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$work"
work=$(cd "$work" && pwd)

export PROJECT_ROOT=$root
export STA_DESIGN=$design
export STA_SDC=$root/flow/$name.sdc
export STA_REPORTS=$work/figures
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/$name.mk" WORK_HOME="$work" FLOW_VARIANT=base)

# Start clean so that no stale result is read.
"${flow[@]}" clean_all > "$work/clean.log" 2>&1
rm -rf "$STA_REPORTS"
mkdir -p "$STA_REPORTS"

start=$(date +%s)
if ! "${flow[@]}" finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "$name flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "$name flow finished in $(( $(date +%s) - start )) s"

# Set only now, because the flow derives its own from WORK_HOME.
export RESULTS_DIR=$work/results/sky130hd/$design/base
if ! openroad -exit -no_init "$root/flow/sta.tcl" > "$STA_REPORTS/sta.log" 2>&1; then
    tail -n 20 "$STA_REPORTS/sta.log" >&2
    echo "timing of the routed $name failed" >&2
    exit 1
fi

logs=$work/logs/sky130hd/$design/base
figures=()
if [ -n "$area" ]; then
    figures=(--metrics "$logs/6_report.json")
fi
python3 "$root/flow/flow_figures.py" --name "$name" \
    --route-log "$logs/5_2_route.log" \
    --sta-log "$STA_REPORTS/sta.log" \
    --setup "$STA_REPORTS/setup_slow.rpt" "$STA_REPORTS/setup_fast.rpt" \
    --hold "$STA_REPORTS/hold_slow.rpt" "$STA_REPORTS/hold_fast.rpt" \
    "${figures[@]}"
