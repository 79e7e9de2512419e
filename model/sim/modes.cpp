// ============================================================================
// modes.cpp  lock, tracking, tolerance, eye and margin runs
// ============================================================================
#include "modes.hpp"

#include <algorithm>
#include <cmath>
#include <ctime>
#include <stdexcept>

#include "eye.hpp"

namespace datcor {

std::unique_ptr<Simulation> make_lane(const Params& params, const LaneSetup& setup, double table_scale) {
  auto lane = std::make_unique<Simulation>(params, make_verilated_logic(), setup.options);
  lane->set_pattern(SourceMode::prbs, 7, setup.prbs_seed);
  lane->set_ppm(setup.ppm);
  Jitter jitter;
  jitter.rj_ui_rms = setup.rj_ui_rms;
  lane->set_jitter(jitter);
  lane->set_table_scale(table_scale);
  if (!setup.trace_path.empty()) lane->open_trace(setup.trace_path, reg::status, reg::state_mask);
  return lane;
}

int read_state(Simulation& lane) { return lane.read_register(reg::status) & reg::state_mask; }

LockResult run_to_lock(Simulation& lane, double limit_s) {
  const std::uint64_t limit_bits = static_cast<std::uint64_t>(std::ceil(limit_s / lane.ui_sent()));
  lane.run_until([](const Simulation& s) { return s.outputs().lock || s.outputs().timeout; }, limit_bits);
  LockResult result;
  result.locked = lane.outputs().lock;
  result.timeout = lane.outputs().timeout;
  result.time_us = (lane.time() - lane.reset_release_time()) * 1e6;
  result.band = lane.outputs().band;
  result.fine = lane.outputs().fine;
  result.integ = lane.outputs().integ;
  if (!result.locked) result.time_us = limit_s * 1e6;
  return result;
}

std::vector<double> band_scales(const Params& params, int hold_code) {
  const RingTable table(params);
  const double target = 8 * params.reference_hz;
  std::vector<double> scales;
  for (int band = 0; band < 32; ++band) {
    const double here = table.frequency(band, hold_code);
    const double next = band < 31 ? table.frequency(band + 1, hold_code) : here * here / table.frequency(30, hold_code);
    scales.push_back(target / std::sqrt(here * next));
  }
  const double low = table.frequency(15, hold_code);
  const double high = table.frequency(16, hold_code);
  scales.push_back(target / (low + 0.875 * (high - low)));
  return scales;
}

// ----------------------------------------------------------------------------
// Lock sweep
// ----------------------------------------------------------------------------
void LockSweep::add(const LockResult& result) {
  const double limit_us = sequencer_timeout_s * 1e6;
  const bool failed = !result.locked || result.time_us > limit_us;
  worst_us = std::max(worst_us, failed ? limit_us : result.time_us);
  failures += failed ? 1 : 0;
  ++runs;
}

LockSweep lock_sweep(const Params& params, const LaneSetup& setup) {
  LockSweep sweep;
  auto run = [&](const LaneSetup& lane_setup, double scale) {
    const std::clock_t start = std::clock();
    auto lane = make_lane(params, lane_setup, scale);
    const LockResult result = run_to_lock(*lane, sequencer_timeout_s);
    sweep.add(result);
    sweep.bits += static_cast<double>(lane->bits_sent());
    sweep.cpu_s += static_cast<double>(std::clock() - start) / CLOCKS_PER_SEC;
    return result;
  };

  sweep.nominal = run(setup, 1.0);
  LaneSetup untraced = setup;
  untraced.trace_path.clear();
  for (double scale : band_scales(params, fine_hold_code)) run(untraced, scale);
  return sweep;
}

// ----------------------------------------------------------------------------
// Tracking
// ----------------------------------------------------------------------------
TrackResult track(Simulation& lane, const Jitter& jitter, std::uint64_t bits) {
  TrackResult result;
  result.locked = lane.outputs().lock;
  if (!result.locked) return result;

  const std::clock_t start = std::clock();
  const std::uint64_t sent_before = lane.bits_sent();
  if (jitter.sj_uipp > 0) {
    const double zero = std::ceil(lane.time() * jitter.sj_hz + 1e-9) / jitter.sj_hz;
    lane.run_for(zero - lane.time());
  }
  lane.set_jitter(jitter);
  lane.count_from(CountFrom::words);
  lane.run_bits(bits);

  // the words still in the logic's pipeline, so at least bits are compared
  for (int i = 0; i < 64 && lane.errors().compared < bits; ++i) lane.run_bits(32);

  result.errors = lane.errors().errors + lane.unlocked_bits();
  result.tracked_bits = lane.errors().compared;
  result.lock_losses = lane.lock_losses();
  result.cpu_s = static_cast<double>(std::clock() - start) / CLOCKS_PER_SEC;
  result.bits = lane.bits_sent() - sent_before;
  return result;
}

// ----------------------------------------------------------------------------
// Summer eye
// ----------------------------------------------------------------------------
SummerEye summer_eye(const Params& params, int steps_per_ui, std::size_t bits) {
  FrontEnd frontend(params, steps_per_ui);
  DataSource source(params.ui, 1);
  source.set_pattern(SourceMode::prbs, 7, 0x7F);

  std::vector<int> sent;
  std::vector<double> time;
  std::vector<double> value;
  const double step = params.ui / eye_bins_per_ui;
  int last = 0;
  for (std::size_t k = 0; k < bits * eye_bins_per_ui; ++k) {
    const double t = k * step;
    while (frontend.grid_time() < t + frontend.dt()) {
      const double next = frontend.next_grid_time();
      while (source.peek().edge <= next && sent.size() < bits) {
        const DataSource::Bit bit = source.pop();
        sent.push_back(bit.intended);
        if (bit.sent != last) frontend.add_transition(std::max(bit.edge, frontend.grid_time()), bit.sent ? 1 : -1);
        last = bit.sent;
      }
      frontend.step();
    }
    time.push_back(t);
    value.push_back(frontend.summer(t));
  }

  const double from = 40 * params.ui;
  const double to = (bits - 24) * params.ui;
  const Eye eye = measure_eye(time, value, sent, params.ui, from, to, 0.0);
  SummerEye result;
  result.width_ui = eye.width_ui;
  result.height_v = eye.height_v;
  result.centre_s = eye.latency_ui * params.ui;
  return result;
}

// ----------------------------------------------------------------------------
// Margin scan
// ----------------------------------------------------------------------------
MarginScan margin_scan(Simulation& lane, const Params& params) {
  require_monitor(params);
  lane.write_register(reg::scan_low, 0);
  lane.write_register(reg::scan_high, 63);
  lane.write_register(reg::scan_control, 0x1);

  // 64 codes of 16 settling cycles and 36 words each, with margin
  const std::uint64_t limit_bits = 64 * 2000;
  bool done = false;
  for (int poll = 0; poll < 400 && !done; ++poll) {
    lane.run_bits(limit_bits / 400);
    const int control = lane.read_register(reg::scan_control);
    done = (control & reg::scan_busy) == 0 && (control & reg::scan_done) != 0;
  }
  if (!done) throw std::runtime_error("margin scan did not finish");

  MarginScan scan;
  scan.open_low = lane.read_register(reg::scan_open_lo);
  scan.open_high = lane.read_register(reg::scan_open_hi);
  scan.found = (scan.open_low & reg::scan_missing) == 0;
  scan.open_low &= 0x3F;
  scan.open_high &= 0x3F;
  scan.margin_v = params.monitor_mean(scan.open_high) - params.monitor_mean(scan.open_low);
  return scan;
}

// ----------------------------------------------------------------------------
// Bathtub
// ----------------------------------------------------------------------------
BathtubStep bathtub_step(const Params& params, const LaneSetup& setup, const Jitter& jitter,
                         double offset_ui, std::uint64_t bits) {
  constexpr std::uint64_t align_bits = 1024;
  constexpr std::uint64_t settle_bits = 512;

  BathtubStep step;
  step.offset_ui = offset_ui;
  auto lane = make_lane(params, setup, 1.0);
  step.locked = run_to_lock(*lane, sequencer_timeout_s).locked;
  if (!step.locked) return step;

  // The count aligns before the samplers move, so a step past half a UI
  // cannot realign on the next bit and read as open.
  if (jitter.sj_uipp > 0) {
    const double zero = std::ceil(lane->time() * jitter.sj_hz + 1e-9) / jitter.sj_hz;
    lane->run_for(zero - lane->time());
  }
  lane->set_jitter(jitter);
  lane->count_from(CountFrom::samplers);
  lane->run_bits(align_bits);
  if (!lane->errors().aligned()) throw std::runtime_error("bathtub: the samplers did not align at the centre");

  lane->set_data_phase_offset(offset_ui * params.ui);
  lane->run_bits(settle_bits);
  const std::uint64_t errors_before = lane->errors().errors;
  const std::uint64_t compared_before = lane->errors().compared;
  lane->run_bits(bits);
  step.errors = lane->errors().errors - errors_before;
  step.compared = lane->errors().compared - compared_before;
  return step;
}

std::vector<double> bathtub_offsets(double step_ui, double reach_ui) {
  if (!(step_ui > 0) || !(reach_ui >= step_ui) || reach_ui > 0.75)
    throw std::runtime_error("bathtub needs a positive step no wider than its reach of at most 0.75 UI");
  const int count = static_cast<int>(std::floor(reach_ui / step_ui + 1e-9));
  std::vector<double> offsets;
  for (int i = -count; i <= count; ++i) offsets.push_back(i * step_ui);
  return offsets;
}

BathtubOpening bathtub_opening(const std::vector<BathtubStep>& steps) {
  BathtubOpening opening;
  std::size_t centre = steps.size();
  for (std::size_t i = 0; i < steps.size(); ++i) {
    if (i > 0 && !(steps[i].offset_ui > steps[i - 1].offset_ui)) throw std::runtime_error("bathtub steps are not sorted");
    if (std::fabs(steps[i].offset_ui) < 1e-12) centre = i;
  }
  if (centre == steps.size()) throw std::runtime_error("bathtub has no step at the centre");

  auto open = [](const BathtubStep& step) { return step.locked && step.compared > 0 && step.errors == 0; };
  if (!open(steps[centre])) return opening;
  std::size_t low = centre;
  while (low > 0 && open(steps[low - 1])) --low;
  std::size_t high = centre;
  while (high + 1 < steps.size() && open(steps[high + 1])) ++high;
  opening.low_ui = steps[low].offset_ui;
  opening.high_ui = steps[high].offset_ui;
  return opening;
}

// ----------------------------------------------------------------------------
// Monitor counts
// ----------------------------------------------------------------------------
std::vector<int> monitor_counts(Simulation& lane) {
  std::vector<int> counts;
  for (int code = 0; code < 64; ++code) {
    lane.write_register(reg::scan_low, code);
    lane.write_register(reg::scan_high, code);
    lane.write_register(reg::scan_control, 0x1);

    // one code of 16 settling cycles and 36 words, with margin
    bool done = false;
    for (int poll = 0; poll < 40 && !done; ++poll) {
      lane.run_bits(100);
      const int control = lane.read_register(reg::scan_control);
      done = (control & reg::scan_busy) == 0 && (control & reg::scan_done) != 0;
    }
    if (!done) throw std::runtime_error("monitor scan of code " + std::to_string(code) + " did not finish");
    counts.push_back(lane.read_register(reg::scan_count));
  }
  return counts;
}

}  // namespace datcor
