#!/usr/bin/env bash
# ============================================================================
# logic_bench.sh  datcor_logic cases around the lane model
# ============================================================================
# Usage: benches/logic_bench.sh [RUNDIR]
# RUNDIR defaults to $SIGNOFF_DIR, then build/logic/bench. The model and the
# Verilated logic are built in build/logic_bench, which is started afresh when
# it belongs to another copy of the project. LOGIC_BENCH_PARAMS replaces the
# nominal parameter file for the bench's own tests.
set -eu

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
rundir=${1:-${SIGNOFF_DIR:-$root/build/logic/bench}}
build=$root/build/logic_bench
params=${LOGIC_BENCH_PARAMS:-$root/tests/cases/logic_nominal.json}

fail() { echo "logic_bench.sh: $*" >&2; exit 1; }

command -v cmake > /dev/null || fail "cmake is not on the PATH"
command -v verilator > /dev/null || fail "verilator is not on the PATH"
[ -s "$params" ] || fail "no parameter file $params"
mkdir -p "$rundir"

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
if [ -f "$build/CMakeCache.txt" ] && ! grep -qx "CMAKE_HOME_DIRECTORY:INTERNAL=$root/model" "$build/CMakeCache.txt"; then
  rm -rf "$build"
fi
configure() {
  cmake -S "$root/model" -B "$build" -DCMAKE_BUILD_TYPE=Release > "$rundir/logic_configure.log" 2>&1 \
    || fail "cmake failed, see $rundir/logic_configure.log"
}

# CMake reads Verilator's list of files at configure time, so an RTL change
# that splits the model into more files fails the first link. The Verilator
# output is then made afresh once.
configure
if ! cmake --build "$build" --target logic_bench -j 2 > "$rundir/logic_build.log" 2>&1; then
  rm -rf "$build/CMakeFiles/datcor_sim_logic.dir/Vdatcor_logic.dir"
  configure
  cmake --build "$build" --target logic_bench -j 2 > "$rundir/logic_build.log" 2>&1 \
    || fail "the build failed, see $rundir/logic_build.log"
fi

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
"$build/logic_bench" --params "$params" > "$rundir/logic_bench.log" 2>&1 \
  || fail "logic_bench stopped, see $rundir/logic_bench.log"
grep '^case ' "$rundir/logic_bench.log" || fail "logic_bench ran no case, see $rundir/logic_bench.log"

for name in failures cases timeout_flagged listed_misses; do
  line=$(grep -E "^$name = [0-9]+$" "$rundir/logic_bench.log" | tail -n 1)
  [ -n "$line" ] || fail "logic_bench printed no $name, see $rundir/logic_bench.log"
  echo "$line"
done
python3 "$root/benches/bench_env.py" cost $$
