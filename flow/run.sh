#!/usr/bin/env bash
# Usage: flow/run.sh FOLDER [MAKE TARGET]
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
out="$(mkdir -p "$1" && cd "$1" && pwd)"
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# Every run starts from the RTL.
rm -rf "$out/results" "$out/logs" "$out/reports" "$out/objects"

# Yosys's abc hangs under a long TMPDIR.
export TMPDIR=/tmp
# The router's result depends on its thread count, so the count is fixed.
export NUM_CORES=2

make -C "$out" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" "${@:2}" > "$out/flow.log" 2>&1 \
    || { tail -n 30 "$out/flow.log" >&2; echo "flow: the stock flow failed, see $out/flow.log" >&2; exit 1; }
