#!/bin/bash
# Ones counter through the stock OpenROAD flow, then its figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
exec "$root/flow/run_flow.sh" counter ones_counter "${SIGNOFF_DIR:-$root/build/counter_flow}"
