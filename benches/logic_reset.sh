#!/usr/bin/env bash
# ============================================================================
# logic_reset.sh  Icarus reset test of datcor_logic
# ============================================================================
# Usage: benches/logic_reset.sh [RUNDIR]
# RUNDIR defaults to $SIGNOFF_DIR, then build/logic/reset. Extra iverilog
# options may be given in LOGIC_RESET_DEFINES.
set -eu

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
rundir=${1:-${SIGNOFF_DIR:-$root/build/logic/reset}}

fail() { echo "logic_reset.sh: $*" >&2; exit 1; }

command -v iverilog > /dev/null || fail "iverilog is not on the PATH"
command -v vvp > /dev/null || fail "vvp is not on the PATH"
mkdir -p "$rundir"
rm -f "$rundir/reset_tb.vvp" "$rundir/reset_build.log" "$rundir/reset_sim.log"

# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------
# shellcheck disable=SC2086
iverilog -g2012 ${LOGIC_RESET_DEFINES:-} -o "$rundir/reset_tb.vvp" -s datcor_logic_reset_tb \
  "$root/tb/datcor_logic_reset_tb.sv" "$root"/rtl/*.sv > "$rundir/reset_build.log" 2>&1 \
  || fail "iverilog failed, see $rundir/reset_build.log"
vvp -n "$rundir/reset_tb.vvp" > "$rundir/reset_sim.log" 2>&1 \
  || fail "vvp failed, see $rundir/reset_sim.log"

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
figure() {
  local value
  value=$(sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$rundir/reset_sim.log" | tail -n 1)
  [ -n "$value" ] || fail "the test printed no $1, see $rundir/reset_sim.log"
  echo "$value"
}

ran=$(figure sequencer_ran)
unknown=$(figure unknown_outputs)
checked=$(figure outputs_checked)
[ "$ran" -eq 1 ] || fail "the sequencer never left its start state, see $rundir/reset_sim.log"
[ "$checked" -gt 0 ] || fail "no output bit was checked"

echo "unknown_outputs = $unknown"
echo "outputs_checked = $checked"
python3 "$root/benches/bench_env.py" cost $$
