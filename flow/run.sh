#!/usr/bin/env bash
# flow/run.sh OUT -- arclume_ctrl (rtl/arclume_ctrl.sv) from RTL to routed layout through the kit's
# stock OpenROAD flow ($FLOW_HOME/Makefile, target finish: yosys with read_slang, floorplan, place,
# CTS, route, fill, extraction, GDS), then the routed layout timed at each Liberty corner
# (flow/corners.tcl). Everything the flow writes goes under OUT: results/, logs/, reports/, objects/
# (ORFS's WORK_HOME), home/ (HOME of the tools) and flow.log; OUT's earlier flow folders are removed
# first, so each run starts from the RTL. The corner report is
# OUT/reports/sky130hd/arclume_ctrl/base/corners.rpt. At most 2 threads (NUM_CORES=2).
set -euo pipefail

[ $# -eq 1 ] || { echo "usage: flow/run.sh OUT" >&2; exit 2; }
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
for f in "$FLOW_HOME/Makefile" "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" "$here/config.mk"; do
  [ -e "$f" ] || { echo "run.sh: missing $f" >&2; exit 1; }
done

rm -rf "$out/results" "$out/logs" "$out/reports" "$out/objects" "$out/home" "$out/flow.log"
mkdir -p "$out/home"
export HOME="$out/home" TMPDIR=/tmp NUM_CORES=2
openroad_exe=${OPENROAD_EXE:-$FLOW_HOME/../tools/install/OpenROAD/bin/openroad}
start=$(date +%s)

# The Makefile runs in OUT, so that nothing the tools drop in their working folder lands in FLOW_HOME.
cd "$out"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$out" \
     FLOW_VARIANT=base NUM_CORES=2 finish > "$out/flow.log" 2>&1; then
  tail -30 "$out/flow.log" >&2
  echo "run.sh: the stock flow stopped (log: $out/flow.log)" >&2
  exit 1
fi

reports="$out/reports/sky130hd/arclume_ctrl/base"
ARCLUME_RESULTS="$out/results/sky130hd/arclume_ctrl/base" ARCLUME_REPORT="$reports/corners.rpt" \
  ARCLUME_SDC="$here/constraint.sdc" ARCLUME_LIBS="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" \
  "$openroad_exe" -no_init -no_splash -threads 2 -exit "$here/corners.tcl" \
  > "$out/logs/sky130hd/arclume_ctrl/base/7_corners.log" 2>&1 \
  || { tail -20 "$out/logs/sky130hd/arclume_ctrl/base/7_corners.log" >&2
       echo "run.sh: timing the corners failed" >&2; exit 1; }
echo "run.sh: done in $(( $(date +%s) - start )) s; reports in $reports"
