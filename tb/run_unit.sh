#!/usr/bin/env bash
# ==============================================================================
# run_unit.sh -- directed Icarus tests of the logic blocks
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

out=build/rtl
mkdir -p "$out"
rm -f "$out/unit_tb.vvp" "$out/unit_tb.log"

iverilog -g2012 -o "$out/unit_tb.vvp" -s unit_tb tb/unit_tb.sv rtl/*.sv
vvp -n "$out/unit_tb.vvp" | tee "$out/unit_tb.log"
grep -q '^0 failed$' "$out/unit_tb.log"
