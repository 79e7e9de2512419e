#!/usr/bin/env bash
# ============================================================================
# run.sh  every project test, then signoff on each configuration
# ============================================================================
set -u
cd "$(dirname "$0")/.."

# ngspice runs at once in each model or lane bench, because signoff
# already runs several benches side by side
export DATCOR_JOBS=${DATCOR_JOBS:-2}
passed=0
failed=0

stage() {
  local name=$1
  shift
  echo "== $name"
  if "$@"; then
    passed=$((passed + 1))
  else
    echo "== $name failed"
    failed=$((failed + 1))
  fi
}

stage build make build
stage unit ctest --test-dir build/model --output-on-failure
stage netlist_check_cases python3 tests/test_check_netlist.py
stage netlist_check python3 tests/check_netlist.py spice
stage demux_current_cases python3 tests/test_demux_current.py
stage ring_runs_cases python3 tests/test_ring_runs.py
stage ring_bench_cases python3 tests/test_ring_bench.py
stage model_bench_cases python3 benches/model.py self-test
stage monitor_runs_cases python3 benches/monitor_runs.py
stage sampler_bench_cases python3 benches/sampler.py self-test
stage front_deck_cases python3 tests/test_front_decks.py
stage flow_reader_cases python3 tests/test_flow_reader.py
stage bbpd_bench_cases python3 tests/test_bbpd_bench.py
stage model_reader_cases python3 tests/test_model_readers.py
stage lane_step_cases python3 tests/test_lane_step.py
stage core_pulse_cases python3 tests/test_core_pulse.py
stage summer_fit_cases python3 tests/test_summer_fit.py
stage bias_startup_cases python3 tests/test_bias_startup_deck.py
stage bench_env_cases python3 tests/test_bench_env.py
stage run_cost_cases python3 tests/test_run_cost.py
stage datasheet_cases python3 tests/test_datasheet.py
stage plot_reader_cases /usr/bin/python3 tests/test_plot_readers.py
stage sizing_runs_cases python3 tests/test_sizing_runs.py
stage block_currents_cases python3 tests/test_block_currents_deck.py
stage sampler_offset_cases python3 tests/test_sampler_offset_deck.py
stage lint make lint
stage logic_test make logic_test
stage channel make channel
stage gds make gds
for config in signoff/*.toml; do
  case $config in *.limits.toml) continue ;; esac
  stage "signoff $config" signoff run "$config"
done

echo "tests: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
