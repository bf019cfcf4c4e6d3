#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must point at the flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"
command -v openroad >/dev/null || { echo "trim_flow: openroad not found" >&2; exit 1; }
command -v yosys >/dev/null || { echo "trim_flow: yosys not found" >&2; exit 1; }

# Yosys's abc hangs on a long TMPDIR.
export TMPDIR=/tmp
export LAHMON_ROOT=$PWD
export WORK_HOME=$PWD/build/flow
export NUM_CORES=2
config=$PWD/flow/config.mk

# A fresh run every time, so that no earlier result is read.
rm -rf "$WORK_HOME"
mkdir -p "$WORK_HOME"

if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$WORK_HOME" >"$WORK_HOME/flow.log" 2>&1; then
    tail -30 "$WORK_HOME/flow.log" >&2
    echo "trim_flow: the flow failed, log in build/flow/flow.log" >&2
    exit 1
fi

# REPORTS
flow_variable() {
    make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$WORK_HOME" "print-$1" | sed -n "s/^$1: //p"
}
for name in RESULTS_DIR LOG_DIR SLOW_LIB_FILES FAST_LIB_FILES; do
    value=$(flow_variable "$name")
    [ -n "$value" ] || { echo "trim_flow: the flow gives no $name" >&2; exit 1; }
    export "$name=$value"
done

export SLACK_REPORT=$WORK_HOME/slack.rpt
if ! openroad -no_splash -no_init -exit flow/trim_slack.tcl >"$WORK_HOME/slack.log" 2>&1; then
    cat "$WORK_HOME/slack.log" >&2
    echo "trim_flow: the slack report failed" >&2
    exit 1
fi

python3 -m lahmon.flowreport --slack "$WORK_HOME/slack.rpt" --sdc "$RESULTS_DIR/6_final.sdc" \
    --route "$LOG_DIR/5_2_route.json" --finish "$LOG_DIR/6_report.json"
