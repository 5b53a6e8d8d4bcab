#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh  Gain code logic through the stock ORFS flow
# ----------------------------------------------------------------------------
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the kit folder}"

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/gain_code/base
reports=$work/reports/ihp-sg13g2/gain_code/base
logs=$work/logs/ihp-sg13g2/gain_code/base
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
log=$work/run.log

fail() {
  echo "flow: $*" >&2
  exit 1
}

# fresh flow folders
rm -rf "$work"/{results,logs,reports,objects} "$log"
mkdir -p "$work"

# RTL to routed GDS
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)
"${orfs[@]}" finish >"$log" 2>&1 || fail "ORFS stopped, see $log"

# The platform's DRC deck runs with its density rules off, because a block
# this small cannot meet the die-wide densities, which the chip's fill sets.
klayout -b -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" \
  -rd in_gds="$results/6_final.gds" -rd report_file="$reports/6_drc.lyrdb" \
  -rd densityRules=false >"$logs/6_drc.log" 2>&1 || fail "KLayout DRC stopped, see $logs/6_drc.log"

# slack, one corner loaded at a time
slack() {
  SLACK_LIBERTY=$kit_lib/$1 SLACK_CHECK=$2 SLACK_ODB=$results/6_final.odb \
    SLACK_SDC=$results/6_final.sdc SLACK_SPEF=$results/6_final.spef \
    openroad -no_init -no_splash -threads 1 -exit "$root/flow/slack.tcl" >"$logs/$3.log" 2>&1 \
    || fail "timing query stopped, see $logs/$3.log"
  sed -n 's/^worst_slack_ns = \([-0-9.]*\)$/\1/p' "$logs/$3.log"
}
setup=$(slack sg13g2_stdcell_slow_1p08V_125C.lib max setup_slow)
hold=$(slack sg13g2_stdcell_fast_1p32V_m40C.lib min hold_fast)

# violations
# Router markers come from the last pass of detailed routing and antenna
# nets from the check after it (both in the route log). DRC markers come
# from the KLayout run above.
last_count() {
  grep -o "$1" "$2" | tail -1 | grep -o '[0-9][0-9]*' || true
}
route=$(last_count 'Number of violations = [0-9]*' "$logs/5_2_route.log")
antenna=$(last_count 'Found [0-9]* net violations' "$logs/5_2_route.log")
drc=$(grep -o '^Number of DRC errors: [0-9]*' "$logs/6_drc.log" | grep -o '[0-9][0-9]*' || true)
drc_items=$(grep -c '<item>' "$reports/6_drc.lyrdb" || true)

for figure in setup hold route antenna drc; do
  [[ -n ${!figure} ]] || fail "no $figure figure in the flow's reports"
done
[[ $drc == "$drc_items" ]] || fail "KLayout log counts $drc errors, its report $drc_items"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $((route + antenna + drc))"
