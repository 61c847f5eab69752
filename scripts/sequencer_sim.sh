#!/usr/bin/env bash
# Icarus run of the wake-up sequencer's testbench, from the project's root
set -euo pipefail

build=build/sequencer_sim
mkdir -p "$build"

iverilog -g2012 -Wall -Wno-timescale -o "$build/wake_sequencer_tb.vvp" -s wake_sequencer_tb \
    tb/wake_sequencer_tb.sv rtl/wake_sequencer.sv
status=0
vvp -n "$build/wake_sequencer_tb.vvp" > "$build/run.log" || status=$?

# A run that printed no figure did not finish, so it fails here.
unknown=$(grep -E '^unknown_outputs = [0-9]+$' "$build/run.log" | tail -n 1 || true)
failures=$(grep -E '^failures = [0-9]+$' "$build/run.log" | tail -n 1 || true)
if [[ -z "$unknown" || -z "$failures" ]]; then
    cat "$build/run.log" >&2
    echo "sequencer_sim: the testbench printed no figures" >&2
    exit 1
fi
grep -E '^(FAIL|timeout)' "$build/run.log" | head -n 20 >&2 || true
echo "$unknown"
echo "$failures"
exit "$status"
