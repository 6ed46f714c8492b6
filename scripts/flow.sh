#!/usr/bin/env bash
# usage: scripts/flow.sh [WORK_FOLDER]
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$work"
work=$(cd "$work" && pwd)

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
for tool in openroad yosys klayout make tclsh; do
    command -v "$tool" >/dev/null || { echo "error: missing tool $tool"; exit 1; }
done

# STOCK FLOW
rm -rf "$work/logs" "$work/reports" "$work/results" "$work/objects" "$work/slack.log"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log"; echo "error: the flow failed"; exit 1; }

# SLACK AT EACH CORNER
libraries=$FLOW_HOME/platforms/ihp-sg13g2/lib
for corner in slow:sg13g2_stdcell_slow_1p08V_125C fast:sg13g2_stdcell_fast_1p32V_m40C; do
    CORNER=${corner%%:*} LIBERTY=$libraries/${corner#*:}.lib \
    RESULTS_DIR=$work/results/ihp-sg13g2/gause_ctrl/base \
        openroad -exit -no_init -threads 1 "$root/scripts/flow_slack.tcl" >> "$work/slack.log" 2>&1 \
        || { tail -20 "$work/slack.log"; echo "error: OpenSTA failed at corner ${corner%%:*}"; exit 1; }
done

# FIGURES
tclsh "$root/scripts/flow.tcl" "$work/logs/ihp-sg13g2/gause_ctrl/base/5_2_route.json" "$work/slack.log"
