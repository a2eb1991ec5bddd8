#!/usr/bin/env bash
# Runs the design review's cases that the sign-off configuration does not, and prints their figures.
set -euo pipefail
cd "$(dirname "$0")/.."
config=signoff/ermtrimtia.toml
out=build/review
rm -rf "$out"
mkdir -p "$out"

figures() {
  # the summary line of a signoff sim run, one figure a line
  head -n 1 | tr ',' '\n' | sed 's/^ *//'
}

# R3: switch resistance from 0.3 V to 1.1 V
for corner in ss_1v62_m40 tt_1v80_27 ff_1v98_105; do
  echo "R3 switch_sweep $corner"
  signoff sim "$config" switch_sweep --corner "$corner" | figures
done

# R4 and R9: decisions against OUT - VREF at every strobe, and the unity-gain phase behind the latch
for corner in ss_1v62_m40 tt_1v80_27 ff_1v98_105; do
  echo "R4/R9 channel $corner"
  signoff sim "$config" channel --corner "$corner" --samples 0 | figures \
    | grep -E '^(code|decision_errors|out_minus_vref|ug_after_latch|offset_mv|cal_time_us)='
done

# R5: the SR latch started in each state
for start in 0 1; do
  echo "R5 channel tt_1v80_27 latch_start=$start"
  signoff sim "$config" channel --corner tt_1v80_27 --samples 0 --at latch_start=$start | figures \
    | grep -E '^(code|offset_mv|decision_errors)='
done

# R10: 15 uA during calibration, with S_pd on its own branch and on a shared 40 Ohm segment
echo "R10 channel tt_1v80_27 iph_cal=15u, own branch"
signoff sim "$config" channel --corner tt_1v80_27 --samples 0 --at iph_cal=15e-6 | figures \
  | grep -E '^(code|offset_mv|offset_signed_mv)='
copy="$out/shared_vref"
mkdir -p "$copy/build"
git ls-files -z | xargs -0 cp --parents -t "$copy"
ln -s "$(pwd)/build/cosim" "$copy/build/cosim"
patch -d "$copy" -p1 < tests/cases/shared_vref_segment.patch
echo "R10 channel tt_1v80_27 iph_cal=15u, shared 40 Ohm segment (patched copy)"
(cd "$copy" && signoff sim "$config" channel --corner tt_1v80_27 --samples 0 --at iph_cal=15e-6 | figures \
  | grep -E '^(code|offset_mv|offset_signed_mv)=')

# latch speed and kickback
for corner in ss_1v62_m40 tt_1v80_27 ff_1v98_105; do
  echo "latch_timing $corner"
  signoff sim "$config" latch_timing --corner "$corner" | figures
done
