#!/bin/bash
# stophop_ctrl through the stock OpenROAD flow, with its work folders under build/flow
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
mkdir -p "$work"

exec make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  STOPHOP_ROOT="$root" \
  WORK_HOME="$work" \
  NUM_CORES=2 \
  "${@:-finish}"
