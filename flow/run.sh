#!/usr/bin/env bash
# pll_logic through the stock OpenROAD flow, then slack at slow and fast and power at typical
set -e -o pipefail

fail() { echo "error: $*" >&2; exit 1; }

# One value of a flow's metrics file, or fail
metric() {
  python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))[sys.argv[2]])' "$1" "$2" 2>/dev/null \
    || fail "no $2 in $1"
}

# The number after a line's fixed start in a report, found exactly once, or fail
report_value() {
  local lines
  lines=$(grep -c "^$1" "$2" 2>/dev/null || true)
  [ "$lines" = 1 ] || fail "expected one '$1' line in $2, found ${lines:-none}"
  grep "^$1" "$2" | awk -v field="$3" '{print $field}'
}

main() {
  local root out work results logs corner slack setup hold power electrical
  local violations antenna cells cell_area core_area utilisation
  root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
  out=${SIGNOFF_DIR:-$root/build/flow}
  work=$out/orfs
  results=$work/results/ihp-sg13g2/pll_logic/base
  logs=$work/logs/ihp-sg13g2/pll_logic/base

  [ -n "$FLOW_HOME" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the OpenROAD flow"
  [ -f "$FLOW_HOME/platforms/ihp-sg13g2/config.mk" ] || fail "the flow has no ihp-sg13g2 platform"
  command -v openroad > /dev/null || fail "openroad is not installed"
  command -v yosys > /dev/null || fail "yosys is not installed"

  # Flow, from a clean folder
  rm -rf "$work" "$out/timing"
  mkdir -p "$work" "$out/timing"
  TMPDIR=/tmp make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 > "$out/flow.log" 2>&1 || fail "the flow stopped, see $out/flow.log"
  [ -f "$results/6_final.odb" ] || fail "the flow left no $results/6_final.odb"

  # Flow figures
  violations=$(metric "$logs/5_2_route.json" detailedroute__route__drc_errors)
  antenna=$(metric "$logs/5_2_route.json" detailedroute__antenna__violating__nets)
  cells=$(metric "$logs/6_report.json" finish__design__instance__count)
  cell_area=$(metric "$logs/6_report.json" finish__design__instance__area)
  core_area=$(metric "$logs/6_report.json" finish__design__core__area)
  utilisation=$(metric "$logs/6_report.json" finish__design__instance__utilization)

  # One corner a session
  for corner in slow fast typ; do
    TIMING_CORNER=$corner TIMING_OUT="$out/timing" TIMING_ODB="$results/6_final.odb" \
      TIMING_SDC="$root/flow/pll_logic.sdc" \
      openroad -no_init -no_splash -threads 1 -exit "$root/flow/timing.tcl" \
      > "$out/timing/$corner.log" 2>&1 || fail "timing at $corner stopped, see $out/timing/$corner.log"
    grep -q '^\[ERROR' "$out/timing/$corner.log" && fail "errors in $out/timing/$corner.log"
    [ ! -s "$out/timing/$corner.check_setup.rpt" ] \
      || fail "constraint check at $corner is not clean, see $out/timing/$corner.check_setup.rpt"
  done

  setup=""
  hold=""
  for corner in slow fast; do
    slack=$(report_value "worst slack max" "$out/timing/$corner.slack.rpt" 4)
    setup=$(awk -v a="$slack" -v b="${setup:-$slack}" 'BEGIN {print (a < b ? a : b)}')
    slack=$(report_value "worst slack min" "$out/timing/$corner.slack.rpt" 4)
    hold=$(awk -v a="$slack" -v b="${hold:-$slack}" 'BEGIN {print (a < b ? a : b)}')
  done
  electrical=0
  for corner in slow fast; do
    [ -f "$out/timing/$corner.electrical.rpt" ] || fail "no electrical report at $corner"
    electrical=$((electrical + $(grep -c 'VIOLATED' "$out/timing/$corner.electrical.rpt" || true)))
  done
  power=$(report_value "Total " "$out/timing/typ.power.rpt" 5)

  echo "route_violations = $((violations + antenna))"
  echo "setup_slack_ns = $setup"
  echo "hold_slack_ns = $hold"
  echo "electrical_violations = $electrical"
  echo "power_mw = $(awk -v watts="$power" 'BEGIN {printf "%.3f", watts * 1000}')"
  echo "cells = $cells"
  echo "cell_area_um2 = $cell_area"
  echo "core_area_um2 = $core_area"
  echo "utilisation_pct = $(awk -v share="$utilisation" 'BEGIN {printf "%.1f", share * 100}')"

  # CPU seconds of the flow and the timing sessions
  times > "$out/times.txt"
  awk 'NR == 2 {gsub(/[ms]/, " "); print "cpu_s = " int($1 * 60 + $2 + $3 * 60 + $4)}' "$out/times.txt"
}

# One line, so that bash has read all of it before the run starts
main "$@"; exit
