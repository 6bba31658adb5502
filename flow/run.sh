#!/usr/bin/env bash
# saimp_ctrl through the kit's OpenROAD flow
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/flow"

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"

# run in a scratch folder, because the flow writes its logs, objects and results beside it
mkdir -p "$work"
cd "$work"
echo "flow: saimp_ctrl in $work"
# abc hangs with a long TMPDIR
export TMPDIR=/tmp
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" SAIMP_ROOT="$root" \
  NUM_CORES="${NUM_CORES:-2}" "${@:-finish}"
echo "flow: results in $work/results/sky130hd/saimp_ctrl/base"
