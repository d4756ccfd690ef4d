#!/usr/bin/env bash
# flow/run.sh WORKDIR [VAR=VALUE ...]: onilck_ctrl through OpenROAD-flow-scripts (ORFS) on IHP
# SG13G2's stock cells: synthesis, floorplan, placement, clock tree, global and detailed routing,
# fillers, and the final stage's extraction and timing, all in WORKDIR (the flow's WORK_HOME).
# Needs FLOW_HOME (ORFS's flow folder). Settings: flow/config.mk. The reports the flow bench reads,
# under WORKDIR/reports/ihp-sg13g2/onilck_ctrl/base: 6_timing_slow.rpt, 6_timing_fast.rpt,
# 5_route_drc.rpt, 5_route_unrouted.rpt.
# Threads: FLOW_THREADS, 1 (the default) or 2 (less wall time, a little more CPU in all).
# VAR=VALUE arguments go to the flow's make and override flow/config.mk (for trials; the bench
# passes none).
set -euo pipefail

if [ -z "${FLOW_HOME:-}" ]; then
  echo "flow/run.sh: FLOW_HOME is not set; it must name the flow folder of OpenROAD-flow-scripts" >&2
  exit 2
fi
if [ ! -f "$FLOW_HOME/Makefile" ] || [ ! -d "$FLOW_HOME/platforms/ihp-sg13g2" ]; then
  echo "flow/run.sh: FLOW_HOME ($FLOW_HOME) holds no ORFS Makefile with the ihp-sg13g2 platform" >&2
  exit 2
fi
if [ $# -lt 1 ]; then
  echo "usage: flow/run.sh WORKDIR [VAR=VALUE ...]" >&2
  exit 2
fi
threads=${FLOW_THREADS:-1}
case "$threads" in 1|2) ;; *) echo "flow/run.sh: FLOW_THREADS must be 1 or 2" >&2; exit 2 ;; esac

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
shift
for arg in "$@"; do
  case "$arg" in [A-Z_]*=*) ;; *) echo "flow/run.sh: not VAR=VALUE: $arg" >&2; exit 2 ;; esac
done
flow=$(cd "$FLOW_HOME" && pwd)
case "$work/" in
  "$flow"/*) echo "flow/run.sh: the work folder must lie outside FLOW_HOME" >&2; exit 2 ;;
esac

export ONILCK_ROOT=$root
design=ihp-sg13g2/onilck_ctrl/base
# The final stage's log, not `finish`: the merged GDS is not needed by the bench.
make -C "$flow" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  FLOW_VARIANT=base NUM_CORES="$threads" "$@" "$work/logs/$design/6_report.log"

for f in 6_timing_slow.rpt 6_timing_fast.rpt 5_route_drc.rpt 5_route_unrouted.rpt; do
  if [ ! -f "$work/reports/$design/$f" ]; then
    echo "flow/run.sh: the flow wrote no $f" >&2
    exit 1
  fi
done
echo "flow/run.sh: done; reports in $work/reports/$design"
