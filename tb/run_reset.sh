#!/usr/bin/env bash
# ==============================================================================
# run_reset.sh -- Icarus reset test of phy_ctrl
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

out=build/rtl
mkdir -p "$out"
rm -f "$out/reset_tb.vvp" "$out/reset_tb.log"

iverilog -g2012 -o "$out/reset_tb.vvp" -s reset_tb tb/reset_tb.sv rtl/*.sv >&2
vvp -n "$out/reset_tb.vvp" > "$out/reset_tb.log"

# the figure is printed last, so a run that stopped early has none
figure=$(grep -E '^reset_unknown_outputs = [0-9]+$' "$out/reset_tb.log") || {
  echo "run_reset: the testbench printed no figure" >&2
  exit 1
}
echo "$figure"
