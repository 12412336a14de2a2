#!/usr/bin/env bash
# ==============================================================================
# run.sh -- project tests: measurement code, logic, channel and scripts
# ==============================================================================
set -u
cd "$(dirname "$0")/.."
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
root=$(pwd)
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
# Measurement code
# ------------------------------------------------------------------------------
summary=$(make -s -C model test 2>&1 | tee /dev/stderr | tail -n 1)
if [[ "$summary" =~ ^([0-9]+)\ passed,\ ([0-9]+)\ failed$ ]]; then
  passed=$((passed + BASH_REMATCH[1])); failed=$((failed + BASH_REMATCH[2]))
else
  result 1 "measurement tests gave no summary"
fi

# ------------------------------------------------------------------------------
# Logic: lint, synthesis, reset test and unit tests
# ------------------------------------------------------------------------------
summary=$(bash rtl/check.sh 2>&1 | tee /dev/stderr | tail -n 1)
if [[ "$summary" =~ ^([0-9]+)\ passed,\ ([0-9]+)\ failed$ ]]; then
  passed=$((passed + BASH_REMATCH[1])); failed=$((failed + BASH_REMATCH[2]))
else
  result 1 "logic checks gave no summary"
fi

# ------------------------------------------------------------------------------
# Channel pulse response against the transform of its S21
# ------------------------------------------------------------------------------
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
printf 'set num_threads=1\nset ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath %s )\n' "$root" > "$work/.spiceinit"
if (cd "$work" && ngspice -b "$root/tests/cases/channel_pulse.sp" > ngspice.log 2>&1); then
  figures=$(build/bin/pulse_vs_s21 --ac "$work/channel_ac.txt" --s21 h --tran "$work/channel_tran.txt" \
            --out b2 --delay-ps 100 --edge-ps 30 --width-ps 400 --amplitude-v 1)
  echo "$figures"
  error=$(echo "$figures" | awk '$1 == "peak_error_pct" {print $3}')
  skew=$(echo "$figures" | awk '$1 == "peak_time_error_ps" {print $3}')
  awk -v e="${error:-x}" -v s="${skew:-x}" 'BEGIN { exit !(e ~ /^[0-9.eE+-]+$/ && e + 0 <= 2 && s ~ /^[0-9.eE+-]+$/ && s + 0 <= 10) }'
  result $? "channel pulse response within 2 % and 10 ps of its S21 transform"
else
  result 1 "channel pulse deck ran"
fi

# ------------------------------------------------------------------------------
# Lane script
# ------------------------------------------------------------------------------
python3 -m unittest discover -s tests -p 'test_*.py' > "$work/unittest.log" 2>&1
status=$?
cat "$work/unittest.log"
count=$(sed -n 's/^Ran \([0-9]*\) tests\?.*/\1/p' "$work/unittest.log")
bad=$(sed -n 's/^FAILED (\(.*\))/\1/p' "$work/unittest.log" | grep -o '[0-9]\+' | awk '{ n += $1 } END { if (NR) print n }')
if [ -n "$count" ]; then
  passed=$((passed + count - ${bad:-0})); failed=$((failed + ${bad:-0}))
  [ $status -eq 0 ] || [ -n "$bad" ] || result 1 "lane script tests"
else
  result 1 "lane script tests gave no count"
fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
