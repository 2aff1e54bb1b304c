#!/bin/bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"
export TMPDIR=/tmp

cores=$(nproc)
if [ "$cores" -gt 4 ]; then
  cores=4
fi

# FLOW
work=build/flow
rm -rf "$work"
mkdir -p "$work"
cd "$work"

start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    NUM_CORES="$cores" WORK_HOME=. > flow.log 2>&1; then
  tail -40 flow.log >&2
  echo "logic_flow: the flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow time: $(( $(date +%s) - start )) s on $cores cores"

# FIGURES
# The finish metrics are the worst over every corner that the flow loaded.
python3 - logs/sky130hd/adc8_logic/base <<'PY'
import json, math, sys

logs = sys.argv[1]

def metric(stage, key):
    with open(f"{logs}/{stage}.json") as handle:
        value = json.load(handle)[key]
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{key} is {value}")
    return value

drc = metric("5_2_route", "detailedroute__route__drc_errors")
antenna = metric("5_2_route", "detailedroute__antenna__violating__nets")
print(f"route drc errors {drc:.0f}, antenna nets {antenna:.0f}")
print(f"route_violations = {drc + antenna:.0f}")
print(f"setup_slack_ns = {metric('6_report', 'finish__timing__setup__ws'):.3f}")
print(f"hold_slack_ns = {metric('6_report', 'finish__timing__hold__ws'):.3f}")
PY
