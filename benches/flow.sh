#!/usr/bin/env bash
# ============================================================================
# flow.sh  datcor_logic stock flow figures
# ============================================================================
# Usage: benches/flow.sh [RUNDIR]
# RUNDIR defaults to $SIGNOFF_DIR, then build/flow. NUM_CORES sets the
# flow's threads (2 unless given).
set -eu

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
rundir=${1:-${SIGNOFF_DIR:-$root/build/flow}}

fail() { echo "flow.sh: $*" >&2; exit 1; }

mkdir -p "$rundir"

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
TIMEFORMAT='flow wall %R s, user %U s, system %S s'
# The flow costs the same CPU time on two threads as on three, and most of
# its steps use one, so a third thread saves little wall time beside other
# benches.
{ time NUM_CORES=${NUM_CORES:-2} bash "$root/flow/run.sh" "$rundir" 2> "$rundir/flow_run.err"; } \
  2> "$rundir/flow_time.txt" || fail "the flow run failed: $(tail -n 1 "$rundir/flow_run.err")"

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
python3 "$root/benches/flow_report.py" "$rundir" || fail "the flow's reports could not be read"
python3 "$root/benches/bench_env.py" cost $$
