#!/usr/bin/env bash
# runs the stock OpenROAD flow on tx_logic into build/flow (or $1), FLOW_THREADS threads (4); on all 8 cores
# of this machine the detailed router took a third more processor time for 4% less wall time
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(realpath -m "${1:-$root/build/flow}")"
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"

mkdir -p "$work"
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES="${FLOW_THREADS:-4}" \
  "${@:2}"
