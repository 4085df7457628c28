#!/usr/bin/env bash
# Bench flow: tune_ctrl through the stock OpenROAD flow on sky130hd, then its slack
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

for tool in make yosys openroad; do
  command -v "$tool" >/dev/null || { echo "flow: $tool not found" >&2; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: FLOW_HOME has no Makefile" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] || { echo "flow: PDK_ROOT not set" >&2; exit 1; }

work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"
export NUM_CORES=2

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
  > "$work/make.log" 2>&1 || { echo "flow: the stock flow failed (build/flow/make.log)" >&2; tail -30 "$work/make.log" >&2; exit 1; }

results=$work/results/sky130hd/tune_ctrl/base
logs=$work/logs/sky130hd/tune_ctrl/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.log"; do
  [ -s "$file" ] || { echo "flow: missing $file" >&2; exit 1; }
done

# the DRC report is empty when routing is clean, so count from the log
violations=$(grep -oE 'Number of violations = [0-9]+' "$logs/5_2_route.log" | tail -n 1 | grep -oE '[0-9]+$' || true)
[ -n "$violations" ] || { echo "flow: no 'Number of violations' line in 5_2_route.log" >&2; exit 1; }
echo "route_violations = $violations"

TUNE_RESULTS=$results TUNE_SDC=$root/flow/constraint.sdc \
  openroad -no_init -exit "$root/flow/slack.tcl" > "$work/slack.log" 2>&1 \
  || { echo "flow: slack script failed (build/flow/slack.log)" >&2; tail -20 "$work/slack.log" >&2; exit 1; }

for figure in setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns; do
  line=$(grep -E "^$figure = -?[0-9.]+$" "$work/slack.log" | tail -n 1)
  [ -n "$line" ] || { echo "flow: no '$figure' line in build/flow/slack.log" >&2; exit 1; }
  echo "$line"
done
