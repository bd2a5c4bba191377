#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh  sequencer through the stock ORFS flow
# ---------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow directory}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"

# ORFS keeps no record of the configuration it ran with, so every run
# starts from an empty folder. OpenRCX writes into the working directory.
rm -rf "$work"
mkdir -p "$work"
cd "$work"

start=$SECONDS
if ! make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" \
        NUM_CORES="${NUM_CORES:-2}" \
        finish >flow.log 2>&1; then
    tail -n 40 flow.log
    echo "flow: ORFS failed, see build/flow/flow.log" >&2
    exit 1
fi
echo "flow: finished in $((SECONDS - start)) s, log in build/flow/flow.log"
touch finished
