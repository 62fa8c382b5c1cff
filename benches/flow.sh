#!/usr/bin/env bash
# Controller through the stock OpenROAD flow, with routing violations and slack at slow and fast
set -u -o pipefail

fail() {
  echo "flow: $*" >&2
  exit 1
}

root=$(pwd)
config=$root/flow/config.mk
sdc=$root/flow/constraint.sdc
work=$root/build/flow
results=$work/results/ihp-sg13g2/controller/base
logs=$work/logs/ihp-sg13g2/controller/base
reports=$work/reports/ihp-sg13g2/controller/base
kit_lib=${PDK_ROOT:-}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

[ -f rtl/controller.sv ] && [ -f "$config" ] || fail "run from the project root"
[ -f build/controller/controller.v ] || fail "build/controller/controller.v is missing, run 'make controller'"
[ build/controller/controller.v -nt rtl/controller.sv ] \
  || fail "build/controller/controller.v is older than rtl/controller.sv, run 'make controller'"
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not point at the flow"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
for tool in make openroad; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done

# clean run
# The flow runs inside build/flow, so that any file it drops in its working directory stays there.
rm -rf "$work"
mkdir -p "$work" || fail "cannot create $work"
echo "flow: running the flow, log in build/flow/flow.log" >&2
(cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work") \
  > "$work/flow.log" 2>&1 || fail "the flow failed, see build/flow/flow.log"

for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" "$logs/5_2_route.json"; do
  [ -s "$file" ] || fail "${file#$root/} is missing"
done
# A clean route leaves an empty DRC report.
[ -f "$reports/5_route_drc.rpt" ] || fail "the detailed routing DRC report is missing"

# routing and antenna violations
# The route step checks antennas twice and writes the metric each time, so the last entry counts.
metric() {
  local value
  value=$(sed -n "s/^[[:space:]]*\"$1\": *\([0-9][0-9]*\),\{0,1\}[[:space:]]*$/\1/p" "$logs/5_2_route.json" | tail -n 1)
  [ -n "$value" ] || fail "cannot read $1 from 5_2_route.json"
  echo "$value"
}
drc=$(metric detailedroute__route__drc_errors) || exit 1
antenna=$(metric detailedroute__antenna__violating__nets) || exit 1

# The DRC report lists each violation that detailed routing left, so it must agree with the metric.
listed=$(grep -c 'violation type' "$reports/5_route_drc.rpt")
[ "$listed" -eq "$drc" ] || fail "5_route_drc.rpt lists $listed violations, the metrics $drc"

# slack at each corner
setup=""
hold=""
for corner in slow fast; do
  case $corner in
    slow) liberty=$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  [ -f "$liberty" ] || fail "$liberty is missing"
  log=$work/timing_$corner.log
  FLOW_RESULTS=$results FLOW_LIBERTY=$liberty FLOW_SDC=$sdc \
    openroad -no_init -exit -threads 1 "$root/flow/timing.tcl" > "$log" 2>&1 \
    || fail "timing at $corner failed, see ${log#$root/}"
  corner_setup=$(sed -n 's/^corner_setup_slack_ns = \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "$log")
  corner_hold=$(sed -n 's/^corner_hold_slack_ns = \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "$log")
  [ "$(printf '%s\n' "$corner_setup" | grep -c .)" -eq 1 ] \
    && [ "$(printf '%s\n' "$corner_hold" | grep -c .)" -eq 1 ] \
    || fail "cannot read the slack at $corner from ${log#$root/}"
  echo "flow: $corner setup $corner_setup ns, hold $corner_hold ns" >&2
  setup=$(printf '%s\n%s\n' "$setup" "$corner_setup" | grep . | sort -g | head -1)
  hold=$(printf '%s\n%s\n' "$hold" "$corner_hold" | grep . | sort -g | head -1)
done

echo "violations = $((drc + antenna))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
