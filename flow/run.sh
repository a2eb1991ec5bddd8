#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow/orfs
results=$work/results/sky130hd/sar_cal/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# FLOW
# The work folder is emptied first, so no figure can come from an earlier run.
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
# The stock flow breaks under an outer make's jobserver (make -j2 datasheet stopped with no rule for
# 2_1_floorplan.sdc), so it gets a make of its own.
if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
    FLOW_ROOT="$root" WORK_HOME="$work" NUM_CORES=2 >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow finished in $(( $(date +%s) - start )) s" >&2

# ROUTE VIOLATIONS
python3 "$root/flow/violations.py" --logs "$work/logs/sky130hd/sar_cal/base"

# SLACKS
for corner in slow fast; do
  case $corner in
    slow) lib=$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) lib=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  CORNER=$corner LIBERTY=$lib NETLIST=$results/6_final.v SPEF=$results/6_final.spef \
    SDC=$root/flow/constraint.sdc OUT=$work/sta_$corner \
    sta -no_init -no_splash -exit "$root/flow/sta.tcl" >"$work/sta_$corner.log" 2>&1 \
    || { cat "$work/sta_$corner.log" >&2; exit 1; }
  grep -E '^(setup|hold)_slack_|^derate_pct' "$work/sta_$corner.log"
done
