#!/usr/bin/env bash
# The sequencer through the stock OpenROAD flow, into WORK_HOME (default build/flow)
set -euo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
work_home=${1:-$project/build/flow}
mkdir -p "$work_home"
work_home=$(cd "$work_home" && pwd)

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
[[ -f "$FLOW_HOME/Makefile" ]] || { echo "run.sh: no flow Makefile under $FLOW_HOME" >&2; exit 1; }

# A clean start each time, because the flow does not remake a stage when only the configuration changes.
rm -rf "$work_home"/{results,reports,logs,objects}/ihp-sg13g2/wake_sequencer

make -C "$FLOW_HOME" DESIGN_CONFIG="$project/flow/config.mk" WORK_HOME="$work_home" \
    NUM_CORES="${NUM_CORES:-2}" finish > "$work_home/flow.log" 2>&1 || {
    tail -n 40 "$work_home/flow.log" >&2
    echo "run.sh: the flow stopped, see $work_home/flow.log" >&2
    exit 1
}
