#!/usr/bin/env bash
# ==============================================================================
# logic.sh -- logic bench: closed-loop model cases and reset test
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

bench=build/bin/logic_bench
[ -x "$bench" ] || { echo "logic: $bench is not built (make)" >&2; exit 1; }

# closed-loop cases around the model
"$bench"

# outputs after reset, Icarus
bash tb/run_reset.sh
