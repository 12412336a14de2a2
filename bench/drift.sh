#!/usr/bin/env bash
# ==============================================================================
# drift.sh -- margin lost when the temperature moves after training
# ==============================================================================
set -uo pipefail
cd "$(dirname "$0")/.."
out=${1:-build/drift}
processes=${DRIFT_PROCESSES:-tt ss ff}
modes=${DRIFT_MODES:-sim tc}
jobs=${DRIFT_JOBS:-1}
mkdir -p "$out"

# ------------------------------------------------------------------------------
# Model bench at 0 and 105 C
# ------------------------------------------------------------------------------
# Each case is one process at its corner's supply and res corner, as simulated
# (sim) or with the res_xhigh_po body coefficient by hand (tc). Each signoff
# run takes two simulations side by side.
run_case() {
  local folder=$out/$1_$2 flag=0
  [ "$2" = tc ] && flag=1
  DRIFT_XHIGH_TC=$flag signoff sim signoff/lane.toml model --corner "$1" --at temp=0,105 -j 2 \
    --out "$folder" > "$folder.log" 2>&1
}

running=0
for process in $processes; do
  for mode in $modes; do
    echo "drift: model bench at $process, 0 and 105 C, $mode"
    run_case "$process" "$mode" &
    running=$((running + 1))
    if [ "$running" -ge "$jobs" ]; then
      wait -n || true
      running=$((running - 1))
    fi
  done
done
wait

# ------------------------------------------------------------------------------
# Train at one end, run at the other
# ------------------------------------------------------------------------------
figure() {  # file name
  awk -v n="$2" '$1 == n && $2 == "=" {v = $3} END {if (v == "") exit 1; print v}' "$1"
}

# the run folder of one case at one temperature, with a finished model bench
end_folder() {  # case temp
  local tables temp
  for tables in $(find "$out/$1/spec/model" -type d -name tables 2>/dev/null); do
    temp=$(awk -F= '$1 ~ /^temp_c/ {print $2 + 0}' "$tables/corner.txt" 2>/dev/null)
    if [ "$temp" = "$2" ] && figure "$(dirname "$tables")/command.log" model_cpu_s > /dev/null; then
      dirname "$tables"
      return 0
    fi
  done
  return 1
}

failed=0
summary=$out/summary.txt
: > "$summary"
for process in $processes; do
  for mode in $modes; do
    case=${process}_$mode
    cold=$(end_folder "$case" 0) || { echo "drift: $case has no finished model bench at 0 C, see $out/$case.log" >&2; failed=1; continue; }
    hot=$(end_folder "$case" 105) || { echo "drift: $case has no finished model bench at 105 C, see $out/$case.log" >&2; failed=1; continue; }
    for end in cold hot; do
      folder=${!end}
      for key in cal_code train_tap train_code model_margin_left_ui model_margin_right_ui; do
        value=$(figure "$folder/command.log" "$key") || { echo "drift: $folder printed no $key" >&2; failed=1; continue; }
        echo "${case}_${end}_$key = $value" | tee -a "$summary"
      done
    done
    for way in "cold_to_hot $cold $hot" "hot_to_cold $hot $cold"; do
      set -- $way
      build/bin/link_model --tables "$2/tables" --run-tables "$3/tables" > "$out/${case}_$1.txt" 2>&1 || {
        echo "drift: link_model failed on $case $1, see $out/${case}_$1.txt" >&2; failed=1; continue; }
      for key in train_code run_locked jtol_errors margin_lost_left_ui margin_lost_right_ui; do
        value=$(figure "$out/${case}_$1.txt" "$key") || { echo "drift: $case $1 printed no $key" >&2; failed=1; continue 2; }
        echo "${case}_$1_$key = $value" | tee -a "$summary"
      done
    done
  done
done

# ------------------------------------------------------------------------------
# Worst margin lost
# ------------------------------------------------------------------------------
# A way's loss is that of its worse side, and a way that unlocked counts as a
# loss of the whole margin.
for mode in $modes; do
  awk -v mode="$mode" '
    $2 != "=" { next }
    { split($1, part, "_"); if (part[2] != mode) next }
    $1 ~ /_margin_lost_(left|right)_ui$/ { way = $1; sub(/_margin_lost_(left|right)_ui$/, "", way)
                                            if (!(way in lost) || $3 > lost[way]) lost[way] = $3 }
    $1 ~ /_run_locked$/ && $3 != 1 { way = $1; sub(/_run_locked$/, "", way); unlocked[way] = 1 }
    END {
      worst = ""
      for (way in lost) {
        v = (way in unlocked) ? 1 : lost[way]
        if (worst == "" || v > worst) { worst = v; name = way }
      }
      if (worst == "") exit 1
      printf "worst_%s_margin_lost_ui = %.4f\n", mode, worst
      printf "worst_%s_way = %s\n", mode, name
    }' "$summary" | tee -a "$summary" || { echo "drift: no margin-lost figure for $mode" >&2; failed=1; }
done
exit $failed
