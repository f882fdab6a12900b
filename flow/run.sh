#!/usr/bin/env bash
# ts_logic from RTL to a routed database, then its slack at the slow and fast corners
set -euo pipefail

: "${FLOW_HOME:?must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?must name the folder that holds ihp-sg13g2}"

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
base=ihp-sg13g2/ts_logic/base
results=$work/results/$base
logs=$work/logs/$base
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

fail() {
  echo "flow: $*" >&2
  exit 1
}

[ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS Makefile under FLOW_HOME ($FLOW_HOME)"

rm -rf "$work"
mkdir -p "$work"

# Yosys keeps a command history under XDG_STATE_HOME, which would otherwise land in HOME.
export XDG_STATE_HOME=$work/state

# Synthesis to final report
# Run from the work folder, since some steps leave files in the current directory.
if ! make -C "$work" -f "$FLOW_HOME/Makefile" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$logs/6_report.log" \
    > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "ORFS stopped, see build/flow/flow.log"
fi
[ -f "$results/6_final.odb" ] || fail "no 6_final.odb"
[ -f "$results/6_final.spef" ] || fail "no 6_final.spef from OpenRCX"

# Timing, one corner a session
for corner in slow fast; do
  case $corner in
    slow) liberty=$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  if ! FLOW_RESULTS=$results FLOW_CORNER=$corner FLOW_LIBERTY=$liberty \
      FLOW_SDC=$root/flow/constraint.sdc FLOW_FIGURES=$work/$corner.figures FLOW_REPORTS=$work \
      openroad -exit -no_init -no_splash -threads 1 "$root/flow/report.tcl" \
      > "$work/$corner.log" 2>&1; then
    tail -n 20 "$work/$corner.log" >&2
    fail "timing at the $corner corner stopped"
  fi
done

figure() {
  local value
  value=$(awk -v key="$2" '$1 == key { print $2 }' "$1")
  [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no $2 in $1"
  echo "$value"
}

worst() {
  awk -v a="$1" -v b="$2" 'BEGIN { printf "%.3f\n", (a + 0 < b + 0) ? a : b }'
}

# Detailed router's count, from its metrics and again from its marker report
violations=$(grep -o '"detailedroute__route__drc_errors": *[0-9]*' "$logs/5_2_route.json" \
  | grep -o '[0-9]*$' || true)
[ -n "$violations" ] || fail "no violation count from the detailed router"
drc_report=$work/reports/$base/5_route_drc.rpt
[ -f "$drc_report" ] || fail "no marker report from the detailed router"
markers=$(grep -c '^violation type' "$drc_report" || true)
[ "$markers" = "$violations" ] || fail "the router counted $violations violations but reported $markers"

# Figures
# Each is read into a variable first, so that a missing one stops the script before any line is printed.
slow_setup=$(figure "$work/slow.figures" setup)
slow_hold=$(figure "$work/slow.figures" hold)
fast_setup=$(figure "$work/fast.figures" setup)
fast_hold=$(figure "$work/fast.figures" hold)
die=$(figure "$work/slow.figures" die_um2)
core=$(figure "$work/slow.figures" core_um2)
cells=$(figure "$work/slow.figures" cells)
fillers=$(figure "$work/slow.figures" fillers)

echo "routed die $die um2, core $core um2"
echo "cells: $cells standard cells, $fillers fillers"
echo "slow corner: setup slack $slow_setup ns, hold slack $slow_hold ns"
echo "fast corner: setup slack $fast_setup ns, hold slack $fast_hold ns"
echo "setup_slack_ns = $(worst "$slow_setup" "$fast_setup")"
echo "hold_slack_ns = $(worst "$slow_hold" "$fast_hold")"
echo "route_violations = $violations"
