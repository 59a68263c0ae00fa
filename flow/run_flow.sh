#!/usr/bin/env bash
# Jujcap flow bench
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
out=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
cores=${FLOW_CORES:-2}
base=ihp-sg13g2/deskew/base

fail() { echo "flow bench: $*" >&2; exit 1; }
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "no OpenROAD-flow-scripts at FLOW_HOME='${FLOW_HOME:-}'"

# clear an earlier run
# ORFS skips every stage whose results are newer than its inputs, so old results would be reported again.
mkdir -p "$out"
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"

# run the flow
echo "flow bench: ORFS on ihp-sg13g2, $cores cores, run folder $out"
status=0
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" JUJCAP_ROOT="$root" \
  WORK_HOME="$out" NUM_CORES="$cores" finish 2>&1 \
  | tee "$out/flow.log" | sed -un 's/^Running .*, stage \(.*\)$/flow bench: stage \1/p' || status=$?
[ "$status" -eq 0 ] || fail "the flow stopped, see $out/flow.log"
results=$out/results/$base
logs=$out/logs/$base
[ -s "$results/6_final.odb" ] && [ -s "$results/6_final.spef" ] && [ -s "$results/6_final.sdc" ] \
  || fail "the flow left no routed design in $results"

# timing and checks of the routed design
echo "flow bench: timing and layout checks"
(cd "$results" && JUJCAP_ROOT="$root" openroad -no_init -exit "$root/flow/report.tcl") > "$out/report.log" 2>&1 \
  || fail "the report stopped, see $out/report.log"
grep -q '^report: done$' "$out/report.log" || fail "the report did not finish, see $out/report.log"
read_figure() {
  local value
  value=$(sed -n "s/^report: $1 = \(-\{0,1\}[0-9.]*\)$/\1/p" "$out/report.log")
  [ -n "$value" ] || fail "$1 missing from $out/report.log"
  echo "$value"
}

# global-route overflow from the flow's metrics
grt_overflow=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["globalroute__design__violations"]))' \
  "$logs/5_1_grt.json") || fail "no global-route violation count in $logs/5_1_grt.json"

# read every figure before printing any
names="period_ns setup_slack_slow_ns setup_slack_fast_ns hold_slack_slow_ns hold_slack_fast_ns
  din_setup_ns din_hold_ns rstn_setup_ns rstn_hold_ns drc_markers antenna_nets unrouted_nets"
if grep -q '^report: rstn_fall_' "$out/report.log"; then
  names="$names rstn_fall_setup_slack_ns rstn_fall_hold_slack_ns"
fi
declare -A fig
for name in $names; do
  fig[$name]=$(read_figure "$name")
done
for name in drc_markers antenna_nets unrouted_nets; do
  [[ ${fig[$name]} =~ ^[0-9]+$ ]] || fail "$name is not a count in $out/report.log"
done

# worst of both corners
worst() { awk -v a="$1" -v b="$2" 'BEGIN { printf "%.4f", (a < b) ? a : b }'; }
setup=$(worst "${fig[setup_slack_slow_ns]}" "${fig[setup_slack_fast_ns]}")
hold=$(worst "${fig[hold_slack_slow_ns]}" "${fig[hold_slack_fast_ns]}")
drc=${fig[drc_markers]}
antenna=${fig[antenna_nets]}
routing=$((grt_overflow + ${fig[unrouted_nets]}))

# figures
echo "period_ns = ${fig[period_ns]}"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
for name in $names; do
  case $name in
    period_ns|drc_markers|antenna_nets|unrouted_nets) ;;
    *) echo "$name = ${fig[$name]}" ;;
  esac
done
echo "drc_violations = $drc"
echo "antenna_violations = $antenna"
echo "routing_violations = $routing"
echo "violations = $((drc + antenna + routing))"
