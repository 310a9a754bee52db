#!/usr/bin/env bash
# Trim engine through the stock ORFS flow into the folder given, then its figures from the final reports
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh OUTPUT_FOLDER" >&2
  exit 2
fi
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "run.sh: no OpenROAD flow under $FLOW_HOME" >&2; exit 1; }

# The flow writes nothing outside the output folder, whatever HOME is.
export HOME="$out/home"
mkdir -p "$HOME"

# flow
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
    NUM_CORES="${NUM_CORES:-2}" finish >"$out/flow.log" 2>&1; then
  tail -n 40 "$out/flow.log"
  echo "run.sh: the flow failed, see $out/flow.log" >&2
  exit 1
fi
minutes=$(awk -v seconds=$(( $(date +%s) - start )) 'BEGIN { printf "%.1f", seconds / 60 }')

reports="$out/reports/ihp-sg13g2/trim_engine/base"
logs="$out/logs/ihp-sg13g2/trim_engine/base"
results="$out/results/ihp-sg13g2/trim_engine/base"

# Every count below must be read from its report. A report that is missing or does not hold
# its line stops the script, so that a broken run can never print zero.
fail() {
  echo "run.sh: $*" >&2
  exit 1
}

read_count() {
  local file=$1 pattern=$2 value
  [ -s "$file" ] || fail "missing report $file"
  value=$(sed -nE "s/$pattern/\1/p" "$file" | tail -n 1)
  [[ "$value" =~ ^[0-9]+$ ]] || fail "no count for '$pattern' in $file"
  echo "$value"
}

read_number() {
  local file=$1 key=$2 value
  value=$(awk -v key="$key" '$1 == key { print $2 }' "$file" | tail -n 1)
  [[ "$value" =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "no number for $key in $file"
  echo "$value"
}

# routing and antenna violations
route_drc=$(read_count "$logs/5_2_route.json" '.*"detailedroute__route__drc_errors": *([0-9]+).*')
[ -f "$reports/5_route_drc.rpt" ] || fail "missing report $reports/5_route_drc.rpt"
drc_listed=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)
[ "$drc_listed" -eq "$route_drc" ] || fail "route report lists $drc_listed violations, its metrics $route_drc"
[ -f "$reports/drt_antennas.log" ] || fail "missing report $reports/drt_antennas.log"
antenna_nets=$(read_count "$logs/5_2_route.log" '.*ANT-0002\] Found ([0-9]+) net violations.*')
antenna_pins=$(read_count "$logs/5_2_route.log" '.*ANT-0001\] Found ([0-9]+) pin violations.*')

# electrical violations at the end of the flow
final="$reports/6_finish.rpt"
slew=$(read_count "$final" '^max slew violation count ([0-9]+).*')
capacitance=$(read_count "$final" '^max cap violation count ([0-9]+).*')
fanout=$(read_count "$final" '^max fanout violation count ([0-9]+).*')

# slack and power at each corner, written by final.tcl
corners="$reports/6_corners.rpt"
[ -s "$corners" ] || fail "missing report $corners"
grep -qx end "$corners" || fail "$corners is incomplete"
worst=""
for corner in slow fast; do
  block=$(awk -v corner="$corner" '$1 == "corner" { on = ($2 == corner) } on' "$corners")
  [ -n "$block" ] || fail "no corner $corner in $corners"
  setup=$(read_number <(echo "$block") setup_slack_ns)
  hold=$(read_number <(echo "$block") hold_slack_ns)
  echo "$corner corner: setup slack $setup ns, hold slack $hold ns"
  worst=$(awk -v a="$setup" -v b="$hold" -v w="$worst" \
    'BEGIN { m = a < b ? a : b; if (w != "" && w < m) m = w; print m }')
  if [ "$corner" = slow ]; then
    power_w=$(read_number <(echo "$block") power_w)
    idle_power_w=$(read_number <(echo "$block") idle_power_w)
  fi
done

# layout size
area=$(awk '/^DIEAREA/ { printf "%.1f x %.1f um", ($7 - $3) / 1000, ($8 - $4) / 1000; exit }' \
  "$results/6_final.def" 2>/dev/null || true)
[ -n "$area" ] && echo "die $area"
[ -s "$results/6_final.gds" ] || fail "no final GDS in $results"
echo "route drc $route_drc, antenna nets $antenna_nets, antenna pins $antenna_pins, slew $slew, capacitance $capacitance, fanout $fanout"
echo "flow took $minutes minutes"

echo "violations = $(( route_drc + antenna_nets + antenna_pins + slew + capacitance + fanout ))"
echo "worst_slack_ns = $worst"
awk -v watts="$power_w" 'BEGIN { printf "power_mw = %.4f\n", watts * 1000 }'
awk -v watts="$idle_power_w" 'BEGIN { printf "idle_power_mw = %.4f\n", watts * 1000 }'
