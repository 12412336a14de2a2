#!/usr/bin/env bash
# ==============================================================================
# crossed.sh -- block benches once at every crossed corner
# ==============================================================================
# usage: bench/crossed.sh [--table] [RUNDIR]
#   --table  rebuild the table from the job folders present, run nothing
#   RUNDIR   default build/crossed
#   BENCHES  default ring sampler channel clocks rx tx
#   CORNERS  default every crossed corner of bench/blocks/run.sh
# The ring is simulated from its extracted netlist, the one that signoff
# simulates for the drawn ring, and every other block from its schematic.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
table_only=0
[ "${1:-}" = --table ] && { table_only=1; shift; }
run=$(readlink -m "${1:-$root/build/crossed}")
all_benches="ring sampler channel clocks rx tx"
benches=${BENCHES:-$all_benches}
corners=${CORNERS:-ss_0c ff_105c_lv ff_105c ss_rclo ff_rchi sf_105c_lv fs_105c_lv}

deck_of() {
  case $1 in
    ring|sampler|channel) echo "$root/bench/$1.sp" ;;
    clocks|rx|tx)         echo "$root/bench/blocks/$1.sp" ;;
    *) echo "crossed.sh: unknown bench $1" >&2; return 2 ;;
  esac
}

for b in $benches; do deck_of "$b" > /dev/null; done
mkdir -p "$run"

# ------------------------------------------------------------------------------
# Extracted ring
# ------------------------------------------------------------------------------
# signoff extract writes build/extracted/ilo_ring.spice from build/gds/ilo_ring.gds
# (make layout), the same netlist that signoff sim includes for the ring.
ring_netlist=$root/build/extracted/ilo_ring.spice
extract_ring() {
  [ -s "$root/build/gds/ilo_ring.gds" ] || { echo "crossed.sh: no build/gds/ilo_ring.gds, run make layout" >&2; exit 2; }
  rm -f "$ring_netlist"
  (cd "$root" && signoff extract signoff/lane.toml ilo_ring) > "$run/extract.log" 2>&1 \
    || { echo "crossed.sh: signoff extract failed, see $run/extract.log" >&2; exit 2; }
  [ -s "$ring_netlist" ] || { echo "crossed.sh: signoff extract wrote no $ring_netlist" >&2; exit 2; }
}

# ------------------------------------------------------------------------------
# Runs, two ngspice processes at a time
# ------------------------------------------------------------------------------
# Each job folder holds run.sp and run.log from run.sh, the figures it printed,
# the CPU seconds of the run, the tree it ran on and its exit status.
one() {
  local bench=$1 corner=$2 dir=$3/$1_$2 deck=DECK_$1
  rm -rf "$dir"
  mkdir -p "$dir"
  echo "$TREE" > "$dir/tree.txt"
  local status=0
  /usr/bin/time -f '%U %S' -o "$dir/time.txt" \
    bash "$ROOT/bench/blocks/run.sh" "$corner" "${!deck}" "$dir" \
    > "$dir/figures.txt" 2> "$dir/errors.txt" || status=$?
  awk 'NF == 2 && $1 ~ /^[0-9.]+$/ { printf "%.1f\n", $1 + $2 }' "$dir/time.txt" > "$dir/cpu_s.txt"
  echo "$status" > "$dir/status.txt"
  echo "$bench $corner status $status cpu_s $(cat "$dir/cpu_s.txt")"
}
export -f one
export ROOT=$root
export RING_NETLIST=$ring_netlist
TREE=$(cd "$root" && git rev-parse --short HEAD 2>/dev/null || echo unknown)
[ -z "$(cd "$root" && git status --porcelain --untracked-files=no 2>/dev/null)" ] || TREE="$TREE with changes"
export TREE
for b in $all_benches; do export "DECK_$b=$(deck_of "$b")"; done

for c in $corners; do
  grep -Eq "^ +$c\)" "$root/bench/blocks/run.sh" || { echo "crossed.sh: unknown corner $c" >&2; exit 2; }
done

if [ $table_only = 0 ]; then
  extract_ring
  for b in $benches; do
    for c in $corners; do echo "$b $c"; done
  done | xargs -P 2 -n 2 bash -c 'one "$1" "$2" "'"$run"'"' _
fi

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
# One block a bench, figures down and corners across, from every job folder
# present under RUNDIR. A run that ended in error shows its status and no
# figures. The title names every tree the jobs ran on, and which ring netlist
# their decks included. The sampler bench runs without mismatch at these
# corners, so its offset is the systematic one.
table=$run/table.txt
{
  trees=$(cat "$run"/*_*/tree.txt 2>/dev/null | sort -u | paste -sd ';' | sed 's/;/; tree /g' || true)
  rings=$(grep -h '^\.include .*ilo_ring' "$run"/*_*/run.sp 2>/dev/null | sort -u | awk '
    { print ($2 ~ /\/spice\/ilo_ring\.spice$/) ? "schematic" : "extracted (" $2 ")" }' | sed "s|$root/||" | paste -sd ';' | sed 's/;/ and /g' || true)
  echo "# crossed corners, tree ${trees:-unknown}"
  echo "# ilo_ring ${rings:-unknown}, every other block schematic"
  for b in $all_benches; do
    present=0
    for c in $corners; do [ -f "$run/${b}_$c/status.txt" ] && present=1; done
    [ $present = 1 ] || continue
    echo
    echo "# $b ($(deck_of "$b" | sed "s|^$root/||"))"
    [ "$b" = sampler ] && echo "# mismatch off, so offset_mv is the systematic offset"
    for c in $corners; do
      d=$run/${b}_$c
      if [ -f "$d/status.txt" ]; then
        s=$(cat "$d/status.txt")
        [ "$s" = 0 ] && s=ok || s=error
        echo "$c status $s"
        echo "$c cpu_s $(cat "$d/cpu_s.txt")"
        awk -v c="$c" '$2 == "=" && NF == 3 { print c, $1, $3 }' "$d/figures.txt"
      else
        echo "$c status absent"
      fi
    done | awk -v corners="$corners" '
      BEGIN { n = split(corners, col, " ") }
      {
        if (!($2 in seen)) { seen[$2] = 1; row[++m] = $2 }
        value[$1, $2] = $3
      }
      END {
        printf "%-24s", "figure"
        for (i = 1; i <= n; i++) printf " %12s", col[i]
        printf "\n"
        for (j = 1; j <= m; j++) {
          printf "%-24s", row[j]
          for (i = 1; i <= n; i++) {
            v = ((col[i], row[j]) in value) ? value[col[i], row[j]] : "-"
            if (v ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ && row[j] != "cpu_s") v = sprintf("%.4g", v)
            printf " %12s", v
          }
          printf "\n"
        }
      }'
  done
} > "$table"
cat "$table"

# ------------------------------------------------------------------------------
# Exit status
# ------------------------------------------------------------------------------
failed=0
for b in $benches; do
  for c in $corners; do
    [ "$(cat "$run/${b}_$c/status.txt" 2>/dev/null)" = 0 ] || { echo "crossed.sh: $b at $c did not run, see $run/${b}_$c" >&2; failed=1; }
  done
done
exit $failed
