#!/usr/bin/env bash
# ============================================================================
# rule_table.sh  logic bench on copies with one rule removed
# ============================================================================
# Usage: tb/rule_table.sh RUNDIR [PATCH...]
# PATCH defaults to every patch in tests/rules, and RUNDIR must lie outside
# the project. One line is printed per patch: the verdict of the enable check
# (tb/check_enable_flops.py, as tb/test_logic.sh calls it), then the cases
# that fail, or missed. The unpatched copy must pass the bench (failures = 0)
# and the enable check; a case that fails on it too (a listed miss of the
# bench) is printed apart and never counts as catching a rule.
set -eu

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)

fail() { echo "rule_table.sh: $*" >&2; exit 1; }

[ $# -ge 1 ] || fail "usage: tb/rule_table.sh RUNDIR [PATCH...]"
for tool in git tar cmake verilator yosys python3; do
  command -v "$tool" > /dev/null || fail "$tool is not on the PATH"
done
mkdir -p "$1"
rundir=$(cd "$1" && pwd)
shift
case "$rundir/" in "$root"/*) fail "RUNDIR must lie outside the project" ;; esac

if [ $# -gt 0 ]; then
  patches=()
  for patch in "$@"; do patches+=("$(cd "$(dirname "$patch")" && pwd)/$(basename "$patch")"); done
else
  patches=("$root"/tests/rules/*.patch)
fi
[ -f "${patches[0]}" ] || fail "no patch found"
commit=$(git -C "$root" rev-parse HEAD)
parallel=2

launcher=()
if command -v ccache > /dev/null; then
  export CCACHE_DIR=$rundir/ccache CCACHE_BASEDIR=$rundir
  launcher=(-DCMAKE_CXX_COMPILER_LAUNCHER=ccache)
fi

# ----------------------------------------------------------------------------
# One copy
# ----------------------------------------------------------------------------
# Writes NAME/result, a single line: the failing cases, "missed", or ERROR
# with the reason, and NAME/enables, the enable check's verdict (ok or FAIL).
# A patch that does not apply, a failed build, a bench that stops or an
# enable check that cannot run is an ERROR, never a result.
run_copy() {
  local name=$1 patch=$2
  local dir=$rundir/$name
  local project=$dir/project
  local log=$dir/bench/logic_bench.log
  rm -rf "$dir"
  mkdir -p "$project"
  error() { echo "ERROR  $*" > "$dir/result"; }

  if ! git -C "$root" archive "$commit" | tar -x -C "$project"; then
    error "the copy of $commit failed"; return
  fi

  # The copy is its own repository, so git apply reads every path of the
  # patch from its top and skips none.
  if [ "$patch" != none ]; then
    if ! { git -C "$project" init -q &&
           git -C "$project" apply --verbose "$patch" &&
           git -C "$project" apply --reverse --check "$patch"; } > "$dir/apply.log" 2>&1; then
      error "the patch does not apply, see $dir/apply.log"; return
    fi
  fi

  # built with one job first; the bench's own build then finds it done
  if ! { cmake -S "$project/model" -B "$project/build/logic_bench" -DCMAKE_BUILD_TYPE=Release "${launcher[@]}" &&
         cmake --build "$project/build/logic_bench" --target logic_bench -j 1; } > "$dir/build.log" 2>&1; then
    error "the build failed, see $dir/build.log"; return
  fi

  if ! bash "$project/benches/logic_bench.sh" "$dir/bench" > "$dir/bench.out" 2>&1; then
    error "the bench stopped, see $dir/bench.out"; return
  fi
  local ran counted failing
  ran=$(grep -cE '^case ' "$log" || true)
  counted=$(sed -n 's/^cases = \([0-9]*\)$/\1/p' "$log")
  if [ "$ran" -eq 0 ] || [ "$ran" != "$counted" ]; then
    error "$ran case lines against cases = $counted, see $log"; return
  fi
  failing=$(awk '$1 == "case" && $3 == "FAIL" { print $2 }' "$log" | paste -sd ' ' -)
  sed -n 's/^failures = \([0-9]*\)$/\1/p' "$log" > "$dir/failures"

  # enables that cross into the word domain or leave the logic
  local code=0
  python3 "$project/tb/check_enable_flops.py" "$dir/logic_netlist.json" --top datcor_logic \
    --sources "$project"/rtl/*.sv --port pd_en --port lock --port rx_valid \
    --feeds word_run:level_sync.d --feeds integ_en:level_sync.d > "$dir/enables.log" 2>&1 || code=$?
  case $code in
    0) echo ok > "$dir/enables" ;;
    1) echo FAIL > "$dir/enables" ;;
    *) error "the enable check did not run, see $dir/enables.log"; return ;;
  esac
  echo "${failing:-missed}" > "$dir/result"
}

# ----------------------------------------------------------------------------
# Copies, two at a time
# ----------------------------------------------------------------------------
echo "commit $commit"
run_copy unpatched none
baseline=$(cat "$rundir/unpatched/result")
case "$baseline" in ERROR*) fail "the unpatched copy gave no result: $baseline" ;; esac
[ "$(cat "$rundir/unpatched/failures")" = 0 ] || fail "the unpatched copy fails the bench: $baseline"
[ "$(cat "$rundir/unpatched/enables")" = ok ] || fail "the unpatched copy fails the enable check"
[ "$baseline" = missed ] && baseline=
if [ -n "$baseline" ]; then
  echo "unpatched  enables ok, failures = 0, listed misses that fail (not counted): $baseline"
else
  echo "unpatched  enables ok, every case passes"
fi

names=()
for patch in "${patches[@]}"; do
  [ -f "$patch" ] || fail "no patch $patch"
  name=$(basename "$patch" .patch)
  names+=("$name")
  run_copy "$name" "$patch" &
  while [ "$(jobs -rp | wc -l)" -ge "$parallel" ]; do wait -n || true; done
done
wait

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
errors=0
for name in "${names[@]}"; do
  result=$(cat "$rundir/$name/result" 2> /dev/null || echo "ERROR  no result")
  case "$result" in
    ERROR*) errors=$((errors + 1)); printf '%-26s %s\n' "$name" "$result"; continue ;;
  esac
  # cases that fail on the unpatched copy too are dropped
  caught=$(for c in $result; do
             [ "$c" = missed ] && continue
             case " $baseline " in *" $c "*) ;; *) echo "$c" ;; esac
           done | paste -sd ' ' -)
  printf '%-26s enables %-4s %s\n' "$name" "$(cat "$rundir/$name/enables")" "${caught:-missed}"
done
[ "$errors" -eq 0 ] || fail "$errors of ${#names[@]} patches gave no result"
