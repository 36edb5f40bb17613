#!/bin/sh
set -eu

cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
results=$work/results/sky130hd/rumle_ctrl/base

# Yosys's abc hangs under a long TMPDIR.
export TMPDIR=/tmp

# Two builds at once would share the flow's folders, so the second waits for the first.
mkdir -p "$work"
exec 9> "$work/.lock"
flock 9

rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" finish

# The flow's own netlist leaves out the physical cells.
EXPORT_ODB="$results/6_final.odb" EXPORT_NETLIST="$work/rumle_ctrl.v" \
    openroad -exit -no_init -threads 1 -log "$work/export.log" "$root/flow/export.tcl"
cp "$results/6_final.odb" "$work/rumle_ctrl.odb"
cp "$results/6_final.spef" "$work/rumle_ctrl.spef"
