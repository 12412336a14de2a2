#!/usr/bin/env bash
# ==============================================================================
# drift.sh -- train on the 0 C tables, run on the 105 C ones, and back
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."
out=${1:-build/drift}
mkdir -p "$out"

# tables of the model bench at tt, 0 and 105 C
signoff sim signoff/lane.toml model --corner tt --at temp=0,105 > "$out/sim.log" 2>&1 || {
  echo "drift: the model bench failed, see $out/sim.log" >&2; exit 1; }

cold= hot=
for tables in $(find build/signoff/lane.sim.model -type d -name tables); do
  temp=$(awk -F= '$1 ~ /^temp_c/ {print $2 + 0}' "$tables/corner.txt")
  case $temp in
    0)   cold=$tables ;;
    105) hot=$tables ;;
  esac
done
[ -n "$cold" ] && [ -n "$hot" ] || { echo "drift: no tables at 0 and 105 C" >&2; exit 1; }

# each way, the margin lost after the temperature moves
for way in "cold_to_hot $cold $hot" "hot_to_cold $hot $cold"; do
  set -- $way
  echo "# trained on $2, run on $3"
  build/bin/link_model --tables "$2" --run-tables "$3" | sed "s/^/$1_/" | tee "$out/$1.txt"
done
