#!/usr/bin/env bash
# Calibration logic through OpenROAD-flow-scripts (sky130hd) to detailed route, timed slow and fast.
# usage: flow/run.sh [DIR]   (DIR defaults to $SIGNOFF_DIR; prints name = number lines)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-}}
[ -n "$work" ] || { echo "flow: give a work folder or set SIGNOFF_DIR" >&2; exit 2; }
mkdir -p "$work"
work=$(cd "$work" && pwd)
: "${FLOW_HOME:?flow: FLOW_HOME is not set}" "${PDK_ROOT:?flow: PDK_ROOT is not set}"
for t in make openroad yosys klayout python3; do
  command -v "$t" >/dev/null || { echo "flow: $t is missing" >&2; exit 1; }
done

# the tools keep their state in the run folder, and no user setting reaches them
export HOME=$work/home
mkdir -p "$HOME"

orfs=(make --no-print-directory --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES=2)
results=$work/results/sky130hd/balun_cal/base
reports=$work/reports/sky130hd/balun_cal/base
logs=$work/logs/sky130hd/balun_cal/base

# FLOW
# synthesis to detailed route, fill and the final report, run in $work so that nothing is
# written under $FLOW_HOME
rm -rf "$work/results" "$work/reports" "$work/logs" "$work/objects"
if ! (cd "$work" && "${orfs[@]}" finish) > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: OpenROAD-flow-scripts failed (flow.log)" >&2
  exit 1
fi
# stops here: the flow's own `make lvs` fails as installed on this machine

# TIMING
# slow and fast, each Liberty alone, as the flow read them from flow/config.mk
for corner in slow fast; do
  key=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
  lib=$(cd "$work" && "${orfs[@]}" "print-$key" | sed -n "s/^$key: //p")
  [ -n "$lib" ] && [ "$(echo "$lib" | wc -w)" -eq 1 ] \
    || { echo "flow: $key is not one Liberty file: '$lib'" >&2; exit 1; }
  STA_CORNER=$corner STA_LIB=$lib STA_ODB=$results/6_final.odb \
  STA_SPEF=$results/6_final.spef STA_SDC=$root/flow/constraint.sdc \
    openroad -no_init -no_splash -threads 2 -exit "$root/flow/sta.tcl" \
    > "$work/sta_$corner.log" 2>&1 \
    || { tail -n 20 "$work/sta_$corner.log" >&2; echo "flow: timing at $corner failed" >&2; exit 1; }
done

# ROUTE
# the detailed router's final count (metrics) must agree with its violation report
python3 - "$logs/5_2_route.json" "$reports/5_route_drc.rpt" > "$work/route.txt" <<'PY'
import json, sys
metrics, report = sys.argv[1:]
count = json.load(open(metrics))["detailedroute__route__drc_errors"]
listed = sum(1 for line in open(report) if line.lstrip().startswith("violation type:"))
if not isinstance(count, int) or count != listed:
    sys.exit(f"route: metrics say {count}, {report} lists {listed}")
print(f"route_violations = {count}")
PY

# FIGURES
for f in setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns route_violations; do
  line=$(grep -h -E "^$f = -?[0-9]+(\.[0-9]+)?$" "$work"/sta_*.log "$work/route.txt" || true)
  [ "$(printf '%s\n' "$line" | grep -c .)" -eq 1 ] || { echo "flow: $f not read" >&2; exit 1; }
  echo "$line"
done
