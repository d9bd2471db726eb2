#!/usr/bin/env bash
# bp_trim through the stock flow (ORFS in $FLOW_HOME, platform ihp-sg13g2) to detailed
# routing, then timing at the slow and fast corners with a 5 % derate (flow/report.tcl).
# Run from the project root: flow/run_flow.sh. Works in build/flow/ (emptied first).
# Prints route_violations, setup_slack_ns and hold_slack_ns (worst over slow and fast).
# Exits non-zero when a step fails or a figure is missing.
set -u
ROOT=$(cd "$(dirname "$0")/.." && pwd)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
WORK=$ROOT/build/flow
CORES=${FLOW_CORES:-2}
rm -rf "$WORK"
mkdir -p "$WORK"
T0=$(date +%s)

make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" \
  BP_ROOT="$ROOT" WORK_HOME="$WORK" NUM_CORES="$CORES" route > "$WORK/flow.log" 2>&1
rc=$?
[ $rc -eq 0 ] || { tail -30 "$WORK/flow.log" >&2; echo "flow failed (exit $rc)" >&2; exit 1; }

RES=$WORK/results/ihp-sg13g2/bp_trim/base
DRC=$WORK/reports/ihp-sg13g2/bp_trim/base/5_route_drc.rpt
LOG=$WORK/logs/ihp-sg13g2/bp_trim/base/5_2_route.log
[ -f "$RES/5_route.odb" ] || { echo "no routed database" >&2; exit 1; }
[ -f "$DRC" ] && [ -f "$LOG" ] || { echo "no routing report" >&2; exit 1; }
# detailed routing's last count, and the entries of its violation report
last=$(grep -oE 'Number of violations = [0-9]+' "$LOG" | tail -1 | grep -oE '[0-9]+$')
[ -n "$last" ] || last=$(grep -cE '^\s*violation type' "$DRC")
entries=$(grep -cE 'violation type' "$DRC")
viol=$(( last > entries ? last : entries ))

PLAT=$FLOW_HOME/platforms/ihp-sg13g2
SLOW_LIB_FILES=$PLAT/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
FAST_LIB_FILES=$PLAT/lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
RCX_RULES=$PLAT/rcx_patterns.rules \
BP_ODB=$RES/5_route.odb BP_SDC=$ROOT/flow/bp_trim.sdc BP_SPEF=$WORK/bp_trim.spef \
  timeout 600 openroad -no_init -no_splash -exit "$ROOT/flow/report.tcl" > "$WORK/sta.log" 2>&1
rc=$?
[ $rc -eq 0 ] || { tail -30 "$WORK/sta.log" >&2; echo "timing failed (exit $rc)" >&2; exit 1; }
setup=$(grep -E '^worst slack max ' "$WORK/sta.log" | tail -1 | awk '{print $4}')
hold=$(grep -E '^worst slack min ' "$WORK/sta.log" | tail -1 | awk '{print $4}')
num='^-?[0-9]+\.[0-9]+$'
[[ $setup =~ $num && $hold =~ $num ]] || { echo "no slack figures in $WORK/sta.log" >&2; exit 1; }

echo "route_violations = $viol"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "flow_seconds = $(( $(date +%s) - T0 ))"
# user and system time of this script and every tool it waited for (tools/bench_cost.py)
times > "$WORK/times.txt"
echo "cpu_s = $(awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/); printf "%.1f", 60 * (u[1] + s[1]) + u[2] + s[2] }' "$WORK/times.txt")"
