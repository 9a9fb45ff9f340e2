#!/bin/bash
# Stock ORFS flow for rtl/calib.sv into build/flow, the platform's KLayout DRC, then each corner in OpenSTA
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/calib/base
logs=$work/logs/ihp-sg13g2/calib/base

# Make runs in the work folder, so that whatever the tools drop in their own
# folder stays out of the installed flow.
rm -rf "$work"
mkdir -p "$work"
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  PROJECT_ROOT="$root" WORK_HOME="$work" NUM_CORES=2 finish > flow.log 2>&1 || {
  tail -30 flow.log
  exit 1
}
cp "$logs/5_2_route.log" route.log

# The deck's density rules are global, so they are judged on the chip after its
# fill and left out here (make drc would report all fifteen on a bare block).
klayout -b -rd in_gds="$results/6_final.gds" -rd report_file="$work/drc.lyrdb" \
  -rd densityRules=false -r "$platform/drc/sg13g2_minimal.lydrc" > drc.log 2>&1 || {
  tail -20 drc.log
  exit 1
}

for corner in slow fast; do
  case $corner in
    slow) corner_lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) corner_lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  STA_LIB=$corner_lib STA_RESULTS=$results STA_SDC=$root/flow/calib.sdc \
    sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "sta_$corner.log" 2>&1 || {
    tail -20 "sta_$corner.log"
    exit 1
  }
done

echo "flow done in $work"
