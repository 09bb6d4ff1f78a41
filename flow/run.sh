#!/bin/sh
# flow/run.sh: the calibration logic (rtl/th_cal.sv) through the stock OpenROAD-flow-scripts
# flow on sky130hd, with flow/config.mk and flow/th_cal.sdc, from synthesis to the final report.
# Every output lands under build/flow/ (emptied first); the flow's own log is build/flow/make.log.
# Prints exactly five lines. Three from the final stage's metrics, worst over the flow's corners
# (ss 1.60 V at 100 C and at -40 C, ff 1.95 V at -40 C, 5% derate):
#   route_violations = N     detailed-route violations left
#   setup_slack_ns = X       worst setup slack (max-delay bounds included)
#   hold_slack_ns = Y        worst hold slack
# and two estimates of the logic's supply current at 1.98 V with clk at 100 MHz, from
# OpenROAD's power report on the routed block (flow/power.tcl, ff 1.95 V 100 C view):
#   pd_logic_ua = P          in power-down (pd high)
#   run_logic_ua = R         running (pd low)
# If the flow fails, or a figure is missing or unreadable, it prints none of them and exits 1.
# sky130hd has no 125 C Liberty: flow/config.mk and flow/power.tcl say which views stand in.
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
RESULTS="$WORK/results/sky130hd/th_cal/base"

# POWER
if ! RESULTS="$RESULTS" FIGURES="$WORK/power.txt" \
    POWER_LIB="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib" \
    openroad -no_init -no_splash -threads 2 -exit "$ROOT/flow/power.tcl" >"$WORK/power.log" 2>&1; then
  echo "flow/run.sh: the power report failed; the end of $WORK/power.log:" >&2
  tail -n 30 "$WORK/power.log" >&2
  exit 1
fi

# Read each figure from the flow's JSON metrics and the power figures; a missing file, key or
# number stops the script.
python3 - "$LOGS/5_2_route.json" "$LOGS/6_report.json" "$WORK/power.txt" <<'PY'
import json, math, re, sys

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

def current(path, key):
    try:
        with open(path) as f:
            found = re.findall(rf"^{key} = (\S+)$", f.read(), re.M)
    except OSError as e:
        sys.exit(f"flow/run.sh: no {key} in {path} ({e})")
    if len(found) != 1:
        sys.exit(f"flow/run.sh: {len(found)} lines of {key} in {path}")
    try:
        value = float(found[0])
    except ValueError:
        sys.exit(f"flow/run.sh: {key} in {path} is not a figure: {found[0]!r}")
    if not math.isfinite(value) or not 0.0 < value < 1e5:
        sys.exit(f"flow/run.sh: {key} in {path} is not a figure: {found[0]!r}")
    return value

route, final, power = sys.argv[1], sys.argv[2], sys.argv[3]
violations = metric(route, "detailedroute__route__drc_errors")
setup = metric(final, "finish__timing__setup__ws")
hold = metric(final, "finish__timing__hold__ws")
pd_current = current(power, "pd_logic_ua")
run_current = current(power, "run_logic_ua")
if violations != int(violations):
    sys.exit(f"flow/run.sh: violation count {violations!r} is not a whole number")
print(f"route_violations = {int(violations)}")
print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
print(f"pd_logic_ua = {pd_current:.3f}")
print(f"run_logic_ua = {run_current:.3f}")
PY
