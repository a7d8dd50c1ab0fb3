#!/usr/bin/env bash
# ctrl power from the synthesised netlist
set -euo pipefail
export CTRL_OUT="${1:?output folder}"
export CTRL_ACTIVITY="${2:-0.1}"
mkdir -p "$CTRL_OUT"
export TMPDIR=/tmp

echo "power: synthesising ctrl into $CTRL_OUT" >&2
yosys -q -c flow/synth.tcl > "$CTRL_OUT/synth.log" 2>&1 || { cat "$CTRL_OUT/synth.log" >&2; exit 1; }
echo "power: OpenSTA at 50 MHz, activity $CTRL_ACTIVITY" >&2
sta -no_init -exit flow/power.tcl
