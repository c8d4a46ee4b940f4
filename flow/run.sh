#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"

rm -rf "$work"
mkdir -p "$work"
export OLISTEP_ROOT=$root
export NUM_CORES=${NUM_CORES:-1}

# The flow's lvs target fails as installed, so the run ends at the final database and its reports.
start=$(date +%s)
TMPDIR=/tmp make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish > "$work/flow.log" 2>&1 \
    || { tail -n 40 "$work/flow.log"; exit 1; }
echo "flow finished in $(( $(date +%s) - start )) s on $NUM_CORES core(s)" | tee -a "$work/flow.log"
