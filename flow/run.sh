#!/usr/bin/env bash
# ============================================================================
# run.sh  datcor_logic through the stock flow, then timing per corner
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
rundir=${1:?usage: flow/run.sh RUNDIR}
cores=${NUM_CORES:-1}

fail() { echo "flow/run.sh: $*" >&2; exit 1; }

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the stock flow"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
command -v openroad > /dev/null || fail "openroad is not on the PATH"
command -v sta > /dev/null || fail "sta is not on the PATH"

rundir=$(realpath -m "$rundir")
case "$rundir/" in
  "$root"/build/*) ;;
  "$root"/*|"$(realpath -m "$FLOW_HOME")"/*) fail "run folder $rundir lies inside the sources or the flow" ;;
esac
mkdir -p "$rundir"

work=$rundir/orfs
results=$work/results/sky130hd/datcor_logic/base
rm -rf "$work" "$rundir/timing"
mkdir -p "$work" "$rundir/timing"

# ----------------------------------------------------------------------------
# Stock flow
# ----------------------------------------------------------------------------
# abc keeps its scratch files in TMPDIR and hangs without a terminal type.
export TMPDIR=/tmp TERM=${TERM:-dumb}
# Pin access spends about half of its time in the C library's allocator;
# jemalloc, where installed, takes a third off it.
jemalloc=/lib/x86_64-linux-gnu/libjemalloc.so.2
[ -f "$jemalloc" ] || jemalloc=

# Global routing runs pin access and keeps the access points in the database
# through its repairs, so the first detailed route takes them from there. A
# diode that the antenna repair adds afterwards has none, so any later route
# runs pin access again.
cat > "$work/detail_route_pre.tcl" << 'TCL'
rename detailed_route detailed_route_stock
proc detailed_route {args} {
  if {![info exists ::routed_once]} {
    set ::routed_once 1
    lappend args -no_pin_access
  }
  detailed_route_stock {*}$args
}
TCL

# Global routing's antenna repair passed a net that the check after detailed
# routing failed, and the diode then added cost a second route with its own
# pin access. A 20% ratio margin there leaves the later check nothing to fix.
cat > "$work/global_route_pre.tcl" << 'TCL'
rename repair_antennas repair_antennas_stock
proc repair_antennas {args} {
  repair_antennas_stock -ratio_margin 20 {*}$args
}
TCL

( cd "$work" && LD_PRELOAD=$jemalloc PRE_DETAIL_ROUTE_TCL="$work/detail_route_pre.tcl" \
    PRE_GLOBAL_ROUTE_TCL="$work/global_route_pre.tcl" \
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES="$cores" ) > "$rundir/flow.log" 2>&1 \
  || fail "the stock flow stopped, see $rundir/flow.log"

for file in 6_final.v 6_final.spef 6_final.odb; do
  [ -s "$results/$file" ] || fail "the flow wrote no $file"
done

# ----------------------------------------------------------------------------
# Timing, one corner loaded at a time
# ----------------------------------------------------------------------------
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in slow fast; do
  case $corner in
    slow) liberty=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) liberty=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  CORNER=$corner LIBERTY=$liberty NETLIST=$results/6_final.v SPEF=$results/6_final.spef \
    SDC=$root/flow/datcor_logic.sdc OUT=$rundir/timing \
    sta -no_init -exit "$root/flow/timing.tcl" > "$rundir/timing/$corner.log" 2>&1 \
    || fail "the $corner timing session stopped, see $rundir/timing/$corner.log"
done
