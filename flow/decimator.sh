#!/bin/bash
# Sinc3 decimator through the stock OpenROAD flow, then its figures with area and cell count
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
exec "$root/flow/run_flow.sh" decimator sinc3_decimator "${SIGNOFF_DIR:-$root/build/decimator_flow}" --area
