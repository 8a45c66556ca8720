#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# flow.sh: controller through the stock OpenROAD flow, timed and checked
# ------------------------------------------------------------------------------
set -euo pipefail
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}/orfs")
rm -rf "$work"
mkdir -p "$work"

# Flow
if ! PROJECT_ROOT="$root" TMPDIR=/tmp make -C "$work" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 > "$work/flow.log" 2>&1; then
  tail -20 "$work/flow.log" >&2
  exit 1
fi
results=$work/results/sky130hd/controller/base
drc=$work/reports/sky130hd/controller/base/5_route_drc.rpt
route_log=$work/logs/sky130hd/controller/base/5_2_route.log
for needed in "$results/6_final.odb" "$results/6_final.spef" "$drc" "$route_log"; do
  [ -f "$needed" ] || { echo "flow.sh: $needed is missing" >&2; exit 1; }
done

# Slack at the slow and fast corners with a 5% derate
FLOW_RESULTS=$results openroad -no_init -exit "$root/flow/timing.tcl" > "$work/timing.log" 2>&1
grep -E '^(setup|hold)_slack_ns = ' "$work/timing.log"
[ "$(grep -cE '^(setup|hold)_slack_ns = ' "$work/timing.log")" -eq 2 ] || { echo "flow.sh: no slack" >&2; exit 1; }

# Routing and antenna violations
routing=$(grep -c 'violation type' "$drc" || true)
antenna=$(grep 'ANT-0002' "$route_log" | tail -1 | sed -E 's/.*Found ([0-9]+) net violations.*/\1/')
[[ "$antenna" =~ ^[0-9]+$ ]] || { echo "flow.sh: no antenna count in the route log" >&2; exit 1; }
echo "routing_violations = $routing"
echo "antenna_violations = $antenna"
echo "violations = $((routing + antenna))"
