#!/usr/bin/env bash
# ============================================================================
# test_logic.sh  reset test, PRBS and enable flops
# ============================================================================
set -u
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${1:-$root/build/logic/test}
failed=0

expect() {
  if [ "$1" = "$2" ]; then echo "ok   $3"; else echo "FAIL $3: got $1, expected $2"; failed=$((failed + 1)); fi
}

# clean logic
out=$(bash "$root/benches/logic_reset.sh" "$work/clean" 2>&1); code=$?
expect "$code" 0 "clean run exits 0"
expect "$(echo "$out" | sed -n 's/^unknown_outputs = //p')" 0 "clean run has no unknown output"

# one output forced unknown for 1 us
out=$(LOGIC_RESET_DEFINES=-DINJECT_UNKNOWN bash "$root/benches/logic_reset.sh" "$work/unknown" 2>&1); code=$?
expect "$code" 0 "forced unknown still runs"
unknown=$(echo "$out" | sed -n 's/^unknown_outputs = //p')
expect "$([ "${unknown:-0}" -gt 0 ] && echo counted)" counted "forced unknown is counted"

# a test that prints no figures
LOGIC_RESET_DEFINES=-DNO_FIGURES bash "$root/benches/logic_reset.sh" "$work/silent" > /dev/null 2>&1; code=$?
expect "$([ "$code" -ne 0 ] && echo refused)" refused "missing figures fail the bench"

# a testbench that does not compile
LOGIC_RESET_DEFINES="-Pdatcor_logic_reset_tb.nothing=1" bash "$root/benches/logic_reset.sh" "$work/broken" > /dev/null 2>&1; code=$?
expect "$([ "$code" -ne 0 ] && echo refused)" refused "a broken build fails the bench"

# generator against checker, flipped bit and silence at every order
mkdir -p "$work"
if iverilog -g2012 -o "$work/prbs_tb.vvp" -s datcor_prbs_tb "$root/tb/datcor_prbs_tb.sv" \
     "$root/rtl/datcor_prbs_gen.sv" "$root/rtl/datcor_prbs_check.sv" > "$work/prbs_build.log" 2>&1; then
  out=$(vvp -n "$work/prbs_tb.vvp" 2>&1)
  echo "$out" | grep -E '^(ok|FAIL) '
  expect "$(echo "$out" | sed -n 's/^prbs_failures = //p')" 0 "PRBS cases"
else
  expect built "not built" "PRBS testbench builds"
fi

# enables that cross into the word domain or leave the logic
out=$(python3 "$root/tb/test_check_enable_flops.py" 2>&1); code=$?
[ "$code" -eq 0 ] || echo "$out" | tail -n 20
expect "$code" 0 "enable check cases"
out=$(python3 "$root/tb/check_enable_flops.py" "$work/logic_netlist.json" --top datcor_logic \
        --sources "$root"/rtl/*.sv --port pd_en --port lock --port rx_valid \
        --feeds word_run:level_sync.d --feeds integ_en:level_sync.d 2>&1); code=$?
echo "$out" | grep -E '^(ok|FAIL) |^check_enable_flops'
expect "$code" 0 "enables are flop outputs"

# the logic bench on a garbled and on a missing parameter file
for name in logic_garbled.json logic_missing.json; do
  LOGIC_BENCH_PARAMS="$root/tests/cases/$name" bash "$root/benches/logic_bench.sh" "$work/bench_$name" > /dev/null 2>&1
  code=$?
  expect "$([ "$code" -ne 0 ] && echo refused)" refused "logic bench refuses $name"
done

[ "$failed" -eq 0 ]
