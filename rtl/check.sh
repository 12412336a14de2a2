#!/usr/bin/env bash
# ==============================================================================
# check.sh -- lint, synthesis, reset test and unit tests of the logic
# ==============================================================================
set -uo pipefail
cd "$(dirname "$0")/.."

out=build/rtl
mkdir -p "$out"
export TMPDIR=/tmp
sources=(rtl/*.sv)
passed=0
failed=0

result() {
  if [ "$1" -eq 0 ]; then
    echo "ok $2"; passed=$((passed + 1))
  else
    echo "FAIL $2"; failed=$((failed + 1))
  fi
}

# ------------------------------------------------------------------------------
# Verilator lint, every warning fatal
# ------------------------------------------------------------------------------
verilator --lint-only -Wall --top-module phy_ctrl "${sources[@]}" > "$out/lint.log" 2>&1
status=$?
if [ $status -ne 0 ] || grep -q '%Warning\|%Error' "$out/lint.log"; then
  cat "$out/lint.log" >&2
  result 1 "verilator lint"
else
  result 0 "verilator lint"
fi

# ------------------------------------------------------------------------------
# Yosys synthesis through read_slang, no latch
# ------------------------------------------------------------------------------
# read_slang turns an incomplete always_comb into a mux that feeds itself and
# not into a latch cell, so check -assert (logic loops) is what catches it.
yosys -q -l "$out/synth.log" \
  -p "read_slang ${sources[*]} --top phy_ctrl; synth -top phy_ctrl; check -assert; select -assert-none t:\$_DLATCH* t:\$dlatch*; stat" \
  > /dev/null 2>&1
status=$?
if [ $status -ne 0 ] || ! grep -Eq '^ +[0-9]+ +cells$' "$out/synth.log"; then
  grep -E '^ERROR|error:' "$out/synth.log" >&2
  result 1 "yosys synthesis"
elif grep -Eq '^ *Latch inferred' "$out/synth.log"; then
  grep -E '^ *Latch inferred' "$out/synth.log" >&2
  result 1 "yosys synthesis without latches"
else
  result 0 "yosys synthesis without latches"
fi

# ------------------------------------------------------------------------------
# Icarus reset test and unit tests
# ------------------------------------------------------------------------------
figure=$(bash tb/run_reset.sh)
status=$?
echo "$figure"
if [ $status -eq 0 ] && [ "$figure" = "reset_unknown_outputs = 0" ]; then
  result 0 "no unknown output after reset"
else
  result 1 "no unknown output after reset"
fi

bash tb/run_unit.sh > "$out/unit.log" 2>&1
status=$?
grep -E '^(ok|FAIL) ' "$out/unit.log"
unit_passed=$(grep -c '^ok ' "$out/unit.log")
unit_failed=$(grep -c '^FAIL ' "$out/unit.log")
passed=$((passed + unit_passed))
failed=$((failed + unit_failed))
if [ "$unit_passed" -eq 0 ] || { [ $status -ne 0 ] && [ "$unit_failed" -eq 0 ]; }; then
  cat "$out/unit.log" >&2
  result 1 "unit tests ran"
fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
