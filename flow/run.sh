#!/usr/bin/env bash
# ==============================================================================
# run.sh -- stock ORFS flow of phy_ctrl into build/flow
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export TMPDIR=/tmp
work=$PWD/build/flow

# every run starts empty, so no report is left from an earlier one
rm -rf "$work"
mkdir -p "$work"

start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" \
       NUM_CORES=4 > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "run.sh: the flow failed, log in $work/flow.log" >&2
  exit 1
fi
echo "run.sh: flow finished in $(( $(date +%s) - start )) s" >&2
