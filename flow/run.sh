#!/bin/sh
set -eu

root=$(pwd)
work=$root/build/flow
results=$work/results/sky130hd/coira_logic/base
reports=$work/reports/sky130hd/coira_logic/base
logs=$work/logs/sky130hd/coira_logic/base

for tool in make yosys openroad python3; do
    command -v "$tool" > /dev/null || { echo "flow: $tool not found" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no stock flow at FLOW_HOME=$FLOW_HOME" >&2; exit 1; }

# FLOW
# Every run starts afresh, so that no report of an earlier run is read.
rm -rf "$work"
mkdir -p "$work"
export COIRA_ROOT="$root"
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
        "$logs/6_report.log" > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: the stock flow failed, see $work/flow.log" >&2
    exit 1
fi

# ROUTED TIMING
# The stock flow's run target gives flow/slack.tcl the flow's own settings.
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
        run RUN_SCRIPT="$root/flow/slack.tcl" RUN_LOG_NAME_STEM=7_slack > "$work/slack.log" 2>&1; then
    tail -n 30 "$work/slack.log" >&2
    echo "flow: timing the routed logic failed, see $work/slack.log" >&2
    exit 1
fi

cd "$root"
python3 flow/flow_figures.py --drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log" --slack "$logs/7_slack.log"
