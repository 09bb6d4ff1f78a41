#!/bin/sh
# flow/run.sh: the calibration logic (rtl/th_cal.sv) through the stock OpenROAD-flow-scripts
# flow on sky130hd, with flow/config.mk and flow/th_cal.sdc, from synthesis to the final report.
# Every output lands under build/flow/ (emptied first); the flow's own log is build/flow/make.log.
# Prints exactly three lines, from the final stage's metrics, worst over the flow's corners
# (ss 1.60 V at 100 C and at -40 C, ff 1.95 V at -40 C, 5% derate):
#   route_violations = N     detailed-route violations left
#   setup_slack_ns = X       worst setup slack (max-delay bounds included)
#   hold_slack_ns = Y        worst hold slack
# If the flow fails, or a figure is missing or unreadable, it prints none of them and exits 1.
# sky130hd has no 125 C Liberty: flow/config.mk says which views stand in.
# Run it from anywhere: sh flow/run.sh. It uses 2 threads.
set -eu

ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK="$ROOT/build/flow"
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

rm -rf "$WORK"
mkdir -p "$WORK"

if ! make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$ROOT/flow/config.mk" \
    PROJECT_ROOT="$ROOT" \
    FLOW_HOME="$FLOW_HOME" \
    WORK_HOME="$WORK" \
    NUM_CORES=2 \
    finish >"$WORK/make.log" 2>&1; then
  echo "flow/run.sh: the flow failed; the end of $WORK/make.log:" >&2
  tail -n 30 "$WORK/make.log" >&2
  exit 1
fi

LOGS="$WORK/logs/sky130hd/th_cal/base"

# Read each figure from the flow's JSON metrics; a missing file, key or number stops the script.
python3 - "$LOGS/5_2_route.json" "$LOGS/6_report.json" <<'PY'
import json, math, sys

def metric(path, key):
    try:
        with open(path) as f:
            value = json.load(f)[key]
    except (OSError, ValueError, KeyError) as e:
        sys.exit(f"flow/run.sh: no {key} in {path} ({e})")
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or abs(value) > 1e6:
        sys.exit(f"flow/run.sh: {key} in {path} is not a figure: {value!r}")
    return value

route, final = sys.argv[1], sys.argv[2]
violations = metric(route, "detailedroute__route__drc_errors")
setup = metric(final, "finish__timing__setup__ws")
hold = metric(final, "finish__timing__hold__ws")
if violations != int(violations):
    sys.exit(f"flow/run.sh: violation count {violations!r} is not a whole number")
print(f"route_violations = {int(violations)}")
print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
PY
