#!/bin/bash
# sinc3 decimator testbench against the direct convolution of its bits, in Icarus
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/decimator_bench}
mkdir -p "$work"

iverilog -g2012 -Wall -o "$work/decimator_bench.vvp" -s sinc3_decimator_bench \
    "$root/rtl/sinc3_decimator.sv" "$root/rtl/sinc3_decimator_bench.sv"
vvp -n "$work/decimator_bench.vvp" | tee "$work/decimator_bench.log"

# A run that stopped early has no figures, and that must not pass.
for figure in words_r32 words_r64 words_r128 failures unknown_outputs; do
    if ! grep -Eq "^$figure = [0-9]+$" "$work/decimator_bench.log"; then
        echo "decimator bench printed no $figure" >&2
        exit 1
    fi
done
