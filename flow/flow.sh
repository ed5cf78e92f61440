#!/usr/bin/env bash
# Place and route the sequencer with the stock OpenROAD flow, then print its slack and violations.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
work="$root/build/flow"

if [ ! -f "$flow_home/Makefile" ]; then
  echo "flow: no OpenROAD-flow-scripts Makefile in $flow_home" >&2
  exit 1
fi

# Every run starts clean, because the stock Makefile does not see a change to our config or SDC.
rm -rf "$work"
mkdir -p "$work"

# KLayout and Yosys write under HOME, and the GUI that saves OpenROAD's images under
# XDG_RUNTIME_DIR, so both point into a scratch folder.
scratch="$(mktemp -d)"
trap 'rm -rf "$scratch"' EXIT
mkdir -m 700 "$scratch/runtime"

status=0
(cd "$work" && env HOME="$scratch" XDG_CONFIG_HOME="$scratch/config" \
  XDG_STATE_HOME="$scratch/state" XDG_CACHE_HOME="$scratch/cache" XDG_RUNTIME_DIR="$scratch/runtime" \
  make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" finish) > "$work/flow.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: the stock flow stopped with status $status, see build/flow/flow.log" >&2
  exit 1
fi

cd "$root"
python3 -m flow.reports "$work"
