#!/usr/bin/env bash
# runs the stock OpenROAD flow on tx_logic into build/flow (or $1), on FLOW_THREADS threads or else on every
# core; nproc alone would follow the OMP_NUM_THREADS of 1 that signoff sets for its benches
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(realpath -m "${1:-$root/build/flow}")"
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"

mkdir -p "$work"
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES="${FLOW_THREADS:-$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)}" \
  "${@:2}"
