#!/usr/bin/env bash
# ============================================================================
# channel.sh  channel bench with loss and pulse checks
# ============================================================================
# Usage: benches/channel.sh [RUNDIR] [CHANNEL_CHECK]
# RUNDIR defaults to build/channel. CHANNEL_CHECK defaults to
# $DATCOR_BIN/channel_check. Nothing is built here.
set -eu

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
rundir=${1:-build/channel}
check=${2:-${DATCOR_BIN:+$DATCOR_BIN/channel_check}}

fail() { echo "channel.sh: $*" >&2; exit 1; }

[ -n "$check" ] || fail "give the channel_check tool as the second argument or set DATCOR_BIN"
[ -x "$check" ] || fail "no executable channel_check at $check"
check=$(cd "$(dirname "$check")" && pwd)/$(basename "$check")

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
mkdir -p "$rundir"
cd "$rundir"
rm -f channel_ac.txt channel_pulse.txt channel_plate.txt channel.log

ngspice -b "$root/benches/channel.spice" > channel.log 2>&1 || fail "ngspice failed, see $rundir/channel.log"
for data in channel_ac.txt channel_pulse.txt channel_plate.txt; do
  [ -s "$data" ] || fail "ngspice wrote no $data"
done

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# Takes the last "name = value" line, since meas and print both report a figure.
figure() {
  awk -v name="$1" '$1 == name && $2 == "=" { value = $3 } END { if (value != "") print value }' "$2"
}

"$check" --ac channel_ac.txt --pulse channel_pulse.txt > channel_check.txt \
  || fail "channel_check failed"

status=0
for name in loss_db_750mhz plate_rise_mv plate_fall_mv plate_isolated_mv; do
  value=$(figure "$name" channel.log)
  [ -n "$value" ] || { echo "channel.sh: figure $name is missing" >&2; status=1; continue; }
  printf '%s = %s\n' "$name" "$value"
done
for name in pulse_error_pct_of_peak pulse_peak_v pulse_peak_time_ns fft_time_step_ps; do
  value=$(figure "$name" channel_check.txt)
  [ -n "$value" ] || { echo "channel.sh: figure $name is missing" >&2; status=1; continue; }
  printf '%s = %s\n' "$name" "$value"
done
[ "$status" -eq 0 ] || exit 1

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
loss=$(figure loss_db_750mhz channel.log)
error=$(figure pulse_error_pct_of_peak channel_check.txt)

awk -v x="$loss" 'BEGIN { exit !(x >= 2.9 && x <= 3.1) }' \
  || fail "loss_db_750mhz = $loss lies outside 3 +- 0.1 dB"
awk -v x="$error" 'BEGIN { exit !(x <= 2) }' \
  || fail "pulse_error_pct_of_peak = $error exceeds 2"
