#!/usr/bin/env bash
# Ormeld logic through the stock flow
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
work="$root/build/flow"

# Keep the shell's own kit and any calling make's variables out of the flow
unset PDK MAKEFLAGS MFLAGS MAKELEVEL

# Start from an empty run folder, so every stage runs on the committed sources
rm -rf "$work"
mkdir -p "$work"

# Run every stage through 6_final on two threads, so that a run routes the same way every time
echo "flow: ormeld_logic on ihp-sg13g2 in $work"
make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    FLOW_HOME="$flow_home" NUM_CORES=2 finish
echo "flow: done"
