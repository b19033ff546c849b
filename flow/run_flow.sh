#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
design=texfill_timing

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make openroad yosys python3; do
  command -v $tool >/dev/null || { echo "run_flow: $tool not found" >&2; exit 2; }
done

lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
export SLOW_LIBERTY=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIBERTY=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib

# STOCK FLOW
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" \
    PROJECT_ROOT="$root" WORK_HOME="$work" NUM_CORES=2 >"$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log" >&2
  echo "run_flow: the OpenROAD flow failed, see build/flow/flow.log" >&2
  exit 1
fi
echo "run_flow: the stock flow took $(( $(date +%s) - start )) s" >&2

results=$work/results/sky130hd/$design/base
reports=$work/reports/sky130hd/$design/base
test -s "$results/6_final.odb" || { echo "run_flow: no 6_final.odb" >&2; exit 1; }

# SLACK, ONE CORNER AT A TIME
for corner in slow fast; do
  case $corner in
    slow) liberty=$SLOW_LIBERTY ;;
    fast) liberty=$FAST_LIBERTY ;;
  esac
  ODB=$results/6_final.odb SDC=$results/6_final.sdc SPEF=$results/6_final.spef LIBERTY=$liberty \
    openroad -no_init -no_splash -exit "$root/flow/check.tcl" >"$work/check_$corner.log" 2>&1 \
    || { tail -20 "$work/check_$corner.log" >&2; echo "run_flow: timing at $corner failed" >&2; exit 1; }
done

python3 "$root/flow/flow_report.py" --route-log "$work/logs/sky130hd/$design/base/5_2_route.log" \
  --drc "$reports/5_route_drc.rpt" --slow "$work/check_slow.log" --fast "$work/check_fast.log"
