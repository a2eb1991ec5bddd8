#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
work="${SIGNOFF_DIR:-build/logic/sar_reset}"
mkdir -p "$work"
rm -f "$work/sar_reset_tb.vvp"

if ! iverilog -g2012 -Wall -Wno-timescale -o "$work/sar_reset_tb.vvp" \
    rtl/sar_cal.sv tb/sar_reset_tb.sv > "$work/build.log" 2>&1; then
  cat "$work/build.log" >&2
  echo "sar_reset: the reset test did not build" >&2
  exit 1
fi

vvp -n "$work/sar_reset_tb.vvp" | tee "$work/sim.log"

# A run that stops before its summary must not pass for a clean one.
if ! grep -qE '^unknown_outputs = [0-9]+$' "$work/sim.log"; then
  echo "sar_reset: no unknown_outputs figure in the simulation log" >&2
  exit 1
fi
