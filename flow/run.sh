#!/usr/bin/env bash
# Decimator from RTL to GDS, then its routed slack and violations
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}

fail() {
  echo "flow: $*" >&2
  exit 1
}

# Tools
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not point at OpenROAD-flow-scripts"
for tool in make openroad yosys klayout; do
  command -v "$tool" >/dev/null || fail "$tool is not installed"
done

mkdir -p "$work"
work=$(cd "$work" && pwd)
results=$work/results/ihp-sg13g2/vouqa_decimator/base
reports=$work/reports/ihp-sg13g2/vouqa_decimator/base
platform=$FLOW_HOME/platforms/ihp-sg13g2

# Earlier results would let make skip stages, so each run starts clean.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work"/sta_*.log "$work"/*.spef

# Flow
TIMEFORMAT='real %R s, user %U s, system %S s'
if ! { time make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 >"$work/flow.log" 2>&1; } 2>"$work/flow_time.log"; then
  fail "the flow stopped (see $work/flow.log)"
fi
for file in 6_final.odb 6_final.gds 1_2_yosys.v; do
  [[ -s $results/$file ]] || fail "the flow left no $file in $results"
done

# One corner a session
time_corner() {
  local corner=$1 lib=$2
  VOUQA_ODB=$results/6_final.odb VOUQA_SDC=$root/flow/vouqa_decimator.sdc VOUQA_LIB=$lib \
    VOUQA_RCX=$platform/rcx_patterns.rules VOUQA_SPEF=$work/$corner.spef \
    openroad -threads 1 -no_init -no_splash -exit "$root/flow/slack.tcl" >"$work/sta_$corner.log" 2>&1 ||
    fail "OpenROAD stopped on the $corner corner (see $work/sta_$corner.log)"
  grep -q '^\[ERROR' "$work/sta_$corner.log" && fail "OpenROAD reported an error on the $corner corner (see $work/sta_$corner.log)"
  return 0
}
time_corner slow "$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
time_corner fast "$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"

# Figures
number='^-?[0-9]+(\.[0-9]+)?$'
integer='^[0-9]+$'

pick() {
  local pattern=$1 file=$2 what=$3 value
  value=$(awk -v pattern="$pattern" '$0 ~ pattern { value = $NF; count++ } END { if (count == 1) print value }' "$file")
  [[ -n $value ]] || fail "no single '$what' line in $file"
  echo "$value"
}

setup=$(pick '^worst slack max ' "$work/sta_slow.log" "worst slack max")
hold=$(pick '^worst slack min ' "$work/sta_fast.log" "worst slack min")
[[ $setup =~ $number ]] || fail "setup slack '$setup' is not a number"
[[ $hold =~ $number ]] || fail "hold slack '$hold' is not a number"

antenna=$(pick '^antenna violations ' "$work/sta_slow.log" "antenna violations")
[[ $antenna =~ $integer ]] || fail "antenna count '$antenna' is not a number"

# The router writes its last violations here, and an empty file means none are left.
drc_report=$reports/5_route_drc.rpt
[[ -f $drc_report ]] || fail "no detailed-route report $drc_report"
drc=$(grep -c '^violation type:' "$drc_report" || true)
[[ $drc =~ $integer ]] || fail "can't count the violations in $drc_report"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $((drc + antenna))"
