#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/band_search/base
logs=$work/logs/sky130hd/band_search/base
orfs=(DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}")

# STOCK FLOW
# Every run starts from an empty work folder, so no figure comes from an older layout.
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! make -C "$FLOW_HOME" "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log" >&2
  echo "flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow took $(( $(date +%s) - start )) s, log in $work/flow.log" >&2

# ROUTED TIMING
# The stock run target passes the flow's own variables (corners, Liberty, results).
make -C "$FLOW_HOME" "${orfs[@]}" run RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM=timing \
  > "$work/timing.log" 2>&1 || { tail -30 "$work/timing.log" >&2; exit 1; }
setup=$(sed -n 's/^setup_slack_ns = \(-\?[0-9.]\+\)$/\1/p' "$work/timing.log")
hold=$(sed -n 's/^hold_slack_ns = \(-\?[0-9.]\+\)$/\1/p' "$work/timing.log")
if [ -z "$setup" ] || [ -z "$hold" ]; then
  echo "no slack in $work/timing.log" >&2
  exit 1
fi

# ROUTE VIOLATIONS
violations=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$logs/5_2_route.json") || { echo "no violation count in $logs/5_2_route.json" >&2; exit 1; }

# POWER-DOWN CURRENT
make -C "$FLOW_HOME" "${orfs[@]}" run RUN_SCRIPT="$root/flow/power.tcl" RUN_LOG_NAME_STEM=power \
  > "$work/power.log" 2>&1 || { tail -30 "$work/power.log" >&2; exit 1; }
power=()
for corner in typical fast_hot; do
  for part in leakage_ua clock_gate_ua ua; do
    line=$(grep -E "^powerdown_logic_${corner}_${part} = [0-9.eE+-]+$" "$work/power.log" || true)
    if [ -z "$line" ]; then
      echo "no powerdown_logic_${corner}_${part} in $work/power.log" >&2
      exit 1
    fi
    power+=("$line")
  done
done

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
printf "%s\n" "${power[@]}"
