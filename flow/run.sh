#!/usr/bin/env bash
# ==========================================================
# run.sh  decimator through the stock OpenROAD flow
# ==========================================================
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=${FLOW_WORK:-$root/build/flow}

mkdir -p "$work"
start=$(date +%s)

# A calling make's job server would let this one run stages side by side.
unset MAKEFLAGS MFLAGS MAKELEVEL

make -C "$flow_home" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  finish

echo "flow wall time $(( $(date +%s) - start )) s"
