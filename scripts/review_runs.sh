#!/usr/bin/env bash
# Runs the design review's cases that the sign-off configuration does not, and prints their figures.
set -euo pipefail
cd "$(dirname "$0")/.."
config=signoff/ermtrimtia.toml
out="$(pwd)/build/review"
rm -rf "$out"
mkdir -p "$out"

# signoff sim exits non-zero when a row is outside its limit at a corner that the row does not
# name, so a run is judged by its summary line: any failed run stops the script.
sim() {
  local log="$out/sim.log"
  signoff sim "$@" > "$log" 2>&1 || true
  if ! head -n 1 "$log" | grep -qE '^[a-z_]+ [^:]*: [a-z_0-9]+='; then
    echo "review: signoff sim $* failed:" >&2
    cat "$log" >&2
    exit 1
  fi
  # every figure of the run, from the newest run log in the folder that signoff sim names
  local folder
  folder=$(tail -n 1 "$log" | sed 's/.*runs in //')
  sed -En 's/^([a-z_0-9]+) *= *([-+0-9.eE]+).*/\1=\2/p' "$(ls -t "$folder"/*/*/run.log | head -n 1)"
}

# R3: switch resistance from 0.3 V to 1.1 V
for corner in ss_1v62_m40 tt_1v80_27 ff_1v98_105; do
  echo "R3 switch_sweep $corner"
  sim "$config" switch_sweep --corner "$corner" | grep -E '^s_'
done

# R4 and R9: decisions against OUT - VREF at every strobe, and the unity-gain phase behind the latch
for corner in ss_1v62_m40 tt_1v80_27 ff_1v98_105; do
  echo "R4/R9 channel $corner"
  sim "$config" channel --corner "$corner" --samples 0 \
    | grep -E '^(code|decision_errors|out_minus_vref_bit[06]_mv|ug_after_latch_bit[06]_ns|offset_mv)='
done

# R5: the SR latch started in each state
for start in 0 1; do
  echo "R5 channel tt_1v80_27 latch_start=$start"
  sim "$config" channel --corner tt_1v80_27 --samples 0 --at latch_start=$start \
    | grep -E '^(code|offset_mv|decision_errors)='
done

# R5: the controller alone, target codes 0, 63, 64 and 127 with the latch stale low and high
for corner in ss_1v62_m40 tt_1v80_27 ff_1v98_105; do
  echo "R5 sar_cosim $corner"
  sim "$config" sar_cosim --corner "$corner" | grep -E '^(code_target|stale_cmp|done_us)'
done

# R10: 15 uA during calibration, with S_pd on its own branch and on a shared 40 Ohm segment
echo "R10 channel tt_1v80_27 iph_cal=15u, own branch"
sim "$config" channel --corner tt_1v80_27 --samples 0 --at iph_cal=15e-6 \
  | grep -E '^(code|offset_mv|offset_signed_mv)='
copy="$out/shared_vref"
mkdir -p "$copy/build"
git ls-files -z | xargs -0 cp --parents -t "$copy"
ln -s "$(pwd)/build/cosim" "$copy/build/cosim"
patch -d "$copy" -p1 < tests/cases/shared_vref_segment.patch
echo "R10 channel tt_1v80_27 iph_cal=15u, shared 40 Ohm segment (patched copy)"
(cd "$copy" && sim "$config" channel --corner tt_1v80_27 --samples 0 --at iph_cal=15e-6 \
  | grep -E '^(code|offset_mv|offset_signed_mv)=')

# latch speed and kickback
for corner in ss_1v62_m40 tt_1v80_27 ff_1v98_105; do
  echo "latch_timing $corner"
  sim "$config" latch_timing --corner "$corner"
done
