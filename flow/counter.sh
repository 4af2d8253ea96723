#!/bin/bash
# Ones counter through the stock OpenROAD flow, then its figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/counter_flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

export COUNTER_ROOT=$root
export COUNTER_SDC=$root/flow/counter.sdc
export COUNTER_REPORTS=$work/figures
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/counter.mk" WORK_HOME="$work" FLOW_VARIANT=base)

# Start clean so that no stale result is read.
"${flow[@]}" clean_all > "$work/clean.log" 2>&1
rm -rf "$COUNTER_REPORTS"
mkdir -p "$COUNTER_REPORTS"

start=$(date +%s)
if ! "${flow[@]}" finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "counter flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "counter flow finished in $(( $(date +%s) - start )) s"

export RESULTS_DIR=$work/results/sky130hd/ones_counter/base
if ! openroad -exit -no_init "$root/flow/counter_sta.tcl" > "$COUNTER_REPORTS/sta.log" 2>&1; then
    tail -n 20 "$COUNTER_REPORTS/sta.log" >&2
    echo "timing of the routed counter failed" >&2
    exit 1
fi

python3 "$root/flow/counter_figures.py" \
    --route-log "$work/logs/sky130hd/ones_counter/base/5_2_route.log" \
    --sta-log "$COUNTER_REPORTS/sta.log" \
    --setup "$COUNTER_REPORTS/setup_slow.rpt" "$COUNTER_REPORTS/setup_fast.rpt" \
    --hold "$COUNTER_REPORTS/hold_slow.rpt" "$COUNTER_REPORTS/hold_fast.rpt"
