#!/usr/bin/env bash
# Usage: flow/run.sh WORK_FOLDER [make targets]
set -euo pipefail

source_dir=$(cd "$(dirname "$0")" && pwd)
work=${1:?usage: flow/run.sh WORK_FOLDER [make targets]}
shift
mkdir -p "$work"
work=$(cd "$work" && pwd)

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
: "${PDK_ROOT:?PDK_ROOT must hold sky130A}"

# One thread keeps the flow's CPU low and its results repeatable.
cd "$work"
exec make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$source_dir/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=1 \
    "${@:-finish}"
