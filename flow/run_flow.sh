#!/bin/sh
# ----------------------------------------------------------------------------
# run_flow.sh  OpenROAD flow of the sequencer in build/flow
# ----------------------------------------------------------------------------
set -eu

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

# The stock makefile does not track its configuration, so every run starts
# clean. It runs from the build folder because the final report writes its
# extraction scratch file into the working directory.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"
cd "$work"
# A calling make's flags and variables must not reach the stock makefile.
unset MAKEFLAGS MAKEOVERRIDES MFLAGS MAKELEVEL
exec make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    "$@"
