#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
design=$root/flow/lna_ctrl
work=$root/build/flow
results=$work/results/ihp-sg13g2/lna_ctrl/base
logs=$work/logs/ihp-sg13g2/lna_ctrl/base
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

fail() {
  echo "flow_ctrl: $*" >&2
  exit 1
}

# FLOW
# Every run starts from an empty work folder, so that no old result is reported. The flow stops at
# finish, because its lvs target fails as installed, and LVS of the logic is not run here.
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$design/config.mk" WORK_HOME="$work" \
    NUM_CORES=1 finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  fail "the flow failed, see $work/flow.log"
fi

# TIMING, one corner at a time
for corner in slow fast; do
  case $corner in
    slow) lib=$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  if ! FLOW_RESULTS=$results FLOW_LIB=$lib FLOW_SDC=$design/constraint.sdc \
      openroad -no_init -no_splash -exit "$design/slack.tcl" > "$work/timing_$corner.log" 2>&1; then
    tail -n 20 "$work/timing_$corner.log" >&2
    fail "timing at the $corner corner failed"
  fi
done

number='-?[0-9]+(\.[0-9]+)?'
figure() {
  local value
  value=$(sed -nE "s/^$2 = ($number)\$/\1/p" "$1" | tail -n 1)
  [[ -n $value ]] || fail "no $2 in $1"
  echo "$value"
}

setup_slow=$(figure "$work/timing_slow.log" setup_slack_ns)
hold_slow=$(figure "$work/timing_slow.log" hold_slack_ns)
setup_fast=$(figure "$work/timing_fast.log" setup_slack_ns)
hold_fast=$(figure "$work/timing_fast.log" hold_slack_ns)
antenna=$(figure "$work/timing_slow.log" antenna_violations)

# ROUTING DRC, as counted by the detailed router
route_drc=$(sed -nE 's/.*"detailedroute__route__drc_errors": *([0-9]+).*/\1/p' "$logs/5_2_route.json" | tail -n 1)
[[ -n $route_drc ]] || fail "no routing DRC count in $logs/5_2_route.json"

echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"
echo "violations = $((route_drc + antenna))"
