#!/usr/bin/env bash
# ============================================================================
# flow.sh  datcor_logic stock flow figures
# ============================================================================
# Usage: benches/flow.sh [RUNDIR]
# RUNDIR defaults to $SIGNOFF_DIR, then build/flow. NUM_CORES sets the
# flow's threads (1 unless given).
set -eu

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
rundir=${1:-${SIGNOFF_DIR:-$root/build/flow}}

fail() { echo "flow.sh: $*" >&2; exit 1; }

mkdir -p "$rundir"

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
TIMEFORMAT='flow wall %R s, user %U s, system %S s'
{ time NUM_CORES=${NUM_CORES:-1} bash "$root/flow/run.sh" "$rundir" 2> "$rundir/flow_run.err"; } \
  2> "$rundir/flow_time.txt" || fail "the flow run failed: $(tail -n 1 "$rundir/flow_run.err")"

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
python3 "$root/benches/flow_report.py" "$rundir" || fail "the flow's reports could not be read"
