#!/bin/sh
# ----------------------------------------------------------------------------
# run.sh   OpenROAD flow of tdc_logic and its figures
# ----------------------------------------------------------------------------
# Started from the project's root. The flow works in $SIGNOFF_DIR/flow under
# signoff, else in build/flow.
set -eu

flow_home=${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}
root=$(pwd)
work=${SIGNOFF_DIR:-$root/build}/flow
stage=ihp-sg13g2/tdc_logic/base

# ---- fresh work folder ----------------------------------------------------------
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"

# ---- flow ---------------------------------------------------------------------------
# The flow's output goes to a log, so that only the figures reach stdout.
# The options of a make that started signoff are not passed on.
unset MAKEFLAGS MFLAGS MAKELEVEL
if ! make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# ---- figures ------------------------------------------------------------------------
exec python3 "$root/flow/figures.py" "$work/reports/$stage/6_finish_corners.rpt" \
    "$work/logs/$stage/5_2_route.json"
