#!/bin/bash
# Ones counter testbench around the behavioural model, in Icarus
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
model=$root/model/modulator.sv
work=${SIGNOFF_DIR:-$root/build/counter_bench}
mkdir -p "$work"

iverilog -g2012 -Wall -o "$work/counter_bench.vvp" -s ones_counter_bench \
    "$model" "$root/rtl/ones_counter.sv" "$root/rtl/ones_counter_bench.sv"
vvp -n "$work/counter_bench.vvp" +ideal | tee "$work/counter_bench.log"

# A run that stopped early has no figures, and that must not pass.
for figure in failures unknown_outputs; do
    if ! grep -Eq "^$figure = [0-9]+$" "$work/counter_bench.log"; then
        echo "counter bench printed no $figure" >&2
        exit 1
    fi
done
