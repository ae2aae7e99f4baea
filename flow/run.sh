#!/usr/bin/env bash
# inval_bist through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, ihp-sg13g2),
# then the finished layout timed at the slow and the fast Liberty corner, one at a time.
#
#   flow/run.sh            from the project's root (make flow, or the bench bist_flow)
#
# Builds into build/flow/ (ORFS' WORK_HOME; nothing is written under $FLOW_HOME or the
# project's sources) and prints three figures:
#   route_violations = N   detailed-route DRC violations left at the end of routing
#   setup_slack_ns = X     least setup (and recovery) slack over slow and fast
#   hold_slack_ns = Y      least hold (and removal) slack over slow and fast
# Exits non-zero if a step fails or a figure can't be read; no figure is printed then.
#
# Environment: FLOW_HOME (ORFS' flow/, default /opt/orfs/flow), INVAL_RTL (default rtl/inval_bist.sv),
# INVAL_FLOW_WORK (default build/flow), NUM_CORES (default 2).
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"

die() { echo "ERROR: $*" >&2; exit 1; }

# OpenROAD-flow-scripts' flow/ folder: as the machine sets it, else where the image puts it
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
[[ -f $FLOW_HOME/Makefile ]] || die "no OpenROAD-flow-scripts Makefile in FLOW_HOME ($FLOW_HOME)"
for tool in make openroad yosys python3; do
  command -v "$tool" >/dev/null || die "$tool is not on PATH"
done

rtl=$(realpath -m "${INVAL_RTL:-$root/rtl/inval_bist.sv}")
[[ -f $rtl ]] || die "no RTL at $rtl"
work=$(realpath -m "${INVAL_FLOW_WORK:-$root/build/flow}")
cores=${NUM_CORES:-2}

platform=ihp-sg13g2
design=inval_bist
results=$work/results/$platform/$design/base
libdir=$FLOW_HOME/platforms/$platform/lib

# ---- the flow, from a clean work folder: no result of an earlier run is ever read
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects" "$work"/sta_*.log
mkdir -p "$work"
echo "flow: $rtl through ORFS ($platform) into $work, $cores cores"
start=$SECONDS
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
     INVAL_RTL="$rtl" NUM_CORES="$cores" finish >"$work/flow.log" 2>&1; then
  tail -40 "$work/flow.log" >&2
  die "the flow failed (log: $work/flow.log)"
fi
echo "flow: done in $((SECONDS - start)) s (log: $work/flow.log)"

for f in 6_final.odb 6_final.spef; do
  [[ -s $results/$f ]] || die "the flow left no $f"
done

# ---- timing of the finished layout, one Liberty corner a session
for corner in slow fast; do
  case $corner in
    slow) lib=$libdir/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$libdir/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  log=$work/sta_$corner.log
  if ! INVAL_CORNER=$corner INVAL_LIB=$lib INVAL_ODB=$results/6_final.odb \
       INVAL_SPEF=$results/6_final.spef INVAL_SDC=$root/flow/constraint.sdc \
       openroad -exit -no_init -threads 1 "$root/flow/report.tcl" >"$log" 2>&1; then
    tail -20 "$log" >&2
    die "timing at $corner failed (log: $log)"
  fi
  echo "sta: $(grep -E "^corner $corner " "$log" || echo "$corner: no slack line") (log: $log)"
done

# ---- the figures: routing violations (the router's count, checked against its report)
# and the least slack over both corners; flow/figures.py fails on anything unread
python3 "$root/flow/figures.py" "$work"
