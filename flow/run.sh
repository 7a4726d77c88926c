#!/usr/bin/env bash
# fe_sequencer through the stock flow
set -euo pipefail

project=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
kit_libs=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib
run=$project/build/flow
work=$run/orfs
results=$work/results/sky130hd/fe_sequencer/base
reports=$work/reports/sky130hd/fe_sequencer/base

fail() {
  echo "flow: $*" >&2
  exit 1
}

# one figure that a log prints exactly once
figure() {
  local log=$1 name=$2 values
  [[ -f $log ]] || fail "no $log"
  values=$(sed -n "s/^$name = \(-\?[0-9.]\+\)\$/\1/p" "$log")
  [[ $(wc -w <<< "$values") == 1 ]] || fail "$name is not printed once in $log"
  echo "$values"
}

orfs() {
  make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" \
    DESIGN_CONFIG="$project/flow/config.mk" WORK_HOME="$work" "$@"
}

# tools
for tool in make yosys openroad sta klayout python3; do
  command -v $tool > /dev/null || fail "$tool is not installed"
done
[[ -f $flow_home/Makefile ]] || fail "no stock flow at $flow_home"

# fresh run folder, with the tools' own settings kept inside it
rm -rf "$work" "$run"/*.log "$run"/*.rpt "$run/klayout" "$run/runtime"
mkdir -p "$work" "$run/klayout" "$run/runtime"
chmod 700 "$run/runtime"
export KLAYOUT_HOME=$run/klayout XDG_RUNTIME_DIR=$run/runtime
unset MAKEFLAGS MFLAGS MAKELEVEL
cd "$run"
start=$SECONDS

echo "flow: synthesis to routed GDS (log build/flow/flow.log)"
if ! orfs finish > flow.log 2>&1; then
  tail -n 30 flow.log
  fail "the stock flow failed"
fi

# The flow's deck asks for 4 threads and leaves the front-end rules out, so
# run a copy on one thread with them in. The copy also drops deep mode and
# keeps the deck's single 1000 um tile, which covers the whole die: in deep
# mode the 5.7 um width check of licon.12 alone took 21 minutes on this
# design, and the whole deck takes under a minute flat.
echo "flow: KLayout DRC of the final GDS, front and back end"
sed -e 's/^threads([0-9]\+)$/threads(1)/' -e 's/^FEOL\( *\)= false/FEOL\1= true/' -e '/^deep$/d' \
  "$flow_home/platforms/sky130hd/drc/sky130hd.lydrc" > drc.lydrc
grep -q '^threads(1)$' drc.lydrc || fail "no thread setting in the flow's DRC deck"
grep -q '^FEOL *= true' drc.lydrc || fail "no front-end switch in the flow's DRC deck"
grep -q '^tiles(1000.um)$' drc.lydrc || fail "no 1000 um tile in the flow's DRC deck"
! grep -q '^deep$' drc.lydrc || fail "deep mode left in the DRC deck"
orfs KLAYOUT_DRC_FILE="$run/drc.lydrc" drc > drc.log 2>&1 || fail "KLayout DRC failed"

echo "flow: placement and antenna check of the final database"
FLOW_RESULTS=$results FLOW_ANTENNA_REPORT=$run/antennas.rpt \
  openroad -no_splash -exit -threads 1 "$project/flow/final_checks.tcl" > final_checks.log 2>&1 \
  || fail "final checks failed"

declare -A liberty=([slow]=ss_100C_1v60 [fast]=ff_n40C_1v95)
for corner in slow fast; do
  echo "flow: routed timing at $corner (${liberty[$corner]})"
  FLOW_RESULTS=$results FLOW_SDC=$project/flow/fe_sequencer.sdc \
    FLOW_LIBERTY=$kit_libs/sky130_fd_sc_hd__${liberty[$corner]}.lib \
    sta -no_splash -exit "$project/flow/timing.tcl" > "timing_$corner.log" 2>&1 \
    || fail "timing at $corner failed"
done

# routing DRC left by the detailed router
[[ -f $reports/5_route_drc.rpt ]] || fail "no routing DRC report"
route_drc=$(grep -c '^ *violation type:' "$reports/5_route_drc.rpt" || true)

# antenna violations of the final database
[[ -f antennas.rpt ]] || fail "no antenna report"
antenna=$(sed -n 's/^\[INFO ANT-0002\] Found \([0-9]\+\) net violations\.$/\1/p' final_checks.log)
[[ $antenna =~ ^[0-9]+$ ]] || fail "no antenna count in final_checks.log"

# KLayout DRC markers
[[ -f $reports/6_drc.lyrdb ]] || fail "no KLayout DRC database"
layout_drc=$(python3 -c '
import sys, xml.etree.ElementTree as tree
root = tree.parse(sys.argv[1]).getroot()
items = root.find("items")
if root.tag != "report-database" or items is None:
    sys.exit("not a KLayout report database")
print(len(items.findall("item")))
' "$reports/6_drc.lyrdb") || fail "unreadable KLayout DRC database"

# timing and electrical figures of each corner
declare -A setup hold
violations=$((route_drc + antenna + layout_drc))
for corner in slow fast; do
  log=timing_$corner.log
  [[ $(figure "$log" unannotated_drivers) == 0 ]] || fail "nets without parasitics at $corner"
  for name in constraint_problems slew_violations capacitance_violations; do
    count=$(figure "$log" $name)
    echo "${name}_$corner = $count"
    violations=$((violations + count))
  done
  setup[$corner]=$(figure "$log" setup_slack_ns)
  hold[$corner]=$(figure "$log" hold_slack_ns)
  echo "setup_slack_${corner}_ns = ${setup[$corner]}"
  echo "hold_slack_${corner}_ns = ${hold[$corner]}"
done

echo "route_drc = $route_drc"
echo "antenna_nets = $antenna"
echo "layout_drc = $layout_drc"
echo "setup_slack_ns = $(printf '%s\n' "${setup[@]}" | sort -g | head -n 1)"
echo "hold_slack_ns = $(printf '%s\n' "${hold[@]}" | sort -g | head -n 1)"
echo "violations = $violations"
echo "flow: done in $((SECONDS - start)) s"
