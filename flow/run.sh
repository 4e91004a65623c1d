#!/usr/bin/env bash
# dll_ctrl through the stock OpenROAD-flow-scripts flow of asap7: flow/run.sh [RUN_FOLDER]
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
work=$(realpath -m "${1:-$here/../build/flow}")
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"

# two threads at most, to leave the machine to the simulations
cores=${FLOW_CORES:-2}
if [ "$cores" -gt 2 ]; then cores=2; fi

rm -rf "$work/orfs"
mkdir -p "$work"
cd "$work"
make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" \
  WORK_HOME="$work/orfs" NUM_CORES="$cores" finish
