#!/usr/bin/env bash
# ============================================================================
# run.sh   Sequencer through the stock flow, then its figures
# ============================================================================
set -euo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
work=$project/build/flow
results=$work/results/sky130hd/sequencer/base
log=$work/logs/sky130hd/sequencer/base/5_2_route.log
libraries=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

rm -rf "$work"
mkdir -p "$work"
cd "$work"
PROJECT=$project make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$project/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" > flow.log 2>&1 \
    || { tail -n 30 flow.log; echo "flow failed, see $work/flow.log" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# The detailed router's last count is that of the final routing
violations=$(grep 'Number of violations' "$log" | tail -n 1 | sed -E 's/.*= *([0-9]+)\..*/\1/')
[[ "$violations" =~ ^[0-9]+$ ]] || { echo "no violation count in $log" >&2; exit 1; }
echo "route_violations = $violations"

for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95; do
    RESULTS=$results CORNER=${corner%%:*} LIBRARY=$libraries/sky130_fd_sc_hd__${corner##*:}.lib \
        openroad -exit -no_init "$project/flow/report.tcl" > "report_${corner%%:*}.log" 2>&1
    figures=$(grep -E '^(setup|hold)_slack_' "report_${corner%%:*}.log" || true)
    [ "$(echo "$figures" | grep -c '^')" -eq 2 ] \
        || { cat "report_${corner%%:*}.log" >&2; echo "no slack for ${corner%%:*}" >&2; exit 1; }
    echo "$figures"
done
