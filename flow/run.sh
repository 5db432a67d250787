#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow, then its three figures
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "Error: FLOW_HOME must name the OpenROAD flow's folder, which holds its Makefile" >&2
    exit 1
fi

# abc hangs when TMPDIR is a long path
export TMPDIR=/tmp
# the flow's own make must not inherit this project's make flags
unset MAKEFLAGS MFLAGS MAKELEVEL

flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")
rm -rf "$work"
mkdir -p "$work"
cd "$work"

if ! "${flow[@]}" > flow.log 2>&1; then
    tail -n 20 flow.log >&2
    echo "Error: the flow failed, see build/flow/flow.log" >&2
    exit 1
fi
if ! "${flow[@]}" run RUN_SCRIPT="$root/flow/corner_timing.tcl" RUN_LOG_NAME_STEM=corner_timing \
        > corner_timing.log 2>&1; then
    tail -n 20 corner_timing.log >&2
    echo "Error: the corner timing run failed, see build/flow/corner_timing.log" >&2
    exit 1
fi

python3 "$root/flow/flow_figures.py" logs/sky130hd/sequencer/base/5_2_route.log \
    reports/sky130hd/sequencer/base/corner_slack.rpt
