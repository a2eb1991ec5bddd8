#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
work="${SIGNOFF_DIR:-build/logic/sar_bench}"
mkdir -p "$work"
rm -rf "$work/obj"

if ! verilator --binary --timing --timescale 1ns/1ps -j 1 --top-module sar_cal_tb \
    --Mdir "$work/obj" -o sar_cal_tb rtl/sar_cal.sv tb/sar_cal_tb.sv > "$work/build.log" 2>&1; then
  cat "$work/build.log" >&2
  echo "sar_bench: the testbench did not build" >&2
  exit 1
fi

"$work/obj/sar_cal_tb" | tee "$work/sim.log"

# A run that stops before its summary must not pass for a clean one.
if ! grep -qE '^failures = [0-9]+$' "$work/sim.log"; then
  echo "sar_bench: no failures figure in the simulation log" >&2
  exit 1
fi
