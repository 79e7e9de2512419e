// ============================================================================
// datcor_model.cpp  lane model runs: lock, track, tolerance, eye, bathtub
// ============================================================================
#include <algorithm>
#include <cmath>
#include <ctime>
#include <exception>
#include <iostream>
#include <stdexcept>
#include <string>

#include "args.hpp"
#include "modes.hpp"
#include "params.hpp"

namespace {

using datcor::print_figure;

constexpr double lock_limit_s = datcor::sequencer_timeout_s;
constexpr int eye_steps_per_ui = 64;

struct Settings {
  datcor::LaneSetup setup;
  datcor::Jitter jitter;
  std::uint64_t bits = 1000000;
  std::uint64_t step_bits = 1000000;
  double offset_step_ui = 1.0 / 32;
};

// CPU time and bits over every lane run of the command, from the start of
// each run to its add
struct Speed {
  std::clock_t start = std::clock();
  double bits = 0;
  double cpu = 0;
  void begin() { start = std::clock(); }
  void add(const datcor::Simulation& lane) {
    bits += lane.bits_sent();
    cpu += static_cast<double>(std::clock() - start) / CLOCKS_PER_SEC;
    start = std::clock();
  }
  void add(double more_bits, double more_cpu) {
    bits += more_bits;
    cpu += more_cpu;
  }
  double per_second() const { return cpu > 0 ? bits / cpu : 0.0; }
};

// ----------------------------------------------------------------------------
// Modes
// ----------------------------------------------------------------------------
// A lane that cannot lock is a result here, not an error: its runs count as
// failures and the codes of a failed run at scale 1 print as -1.
void lock_mode(const datcor::Params& params, const Settings& settings, Speed& speed) {
  const datcor::LockSweep sweep = datcor::lock_sweep(params, settings.setup);
  speed.add(sweep.bits, sweep.cpu_s);
  const datcor::LockResult& first = sweep.nominal;
  print_figure("band", first.locked ? first.band : -1);
  print_figure("fine", first.locked ? first.fine : -1);
  print_figure("integ", first.locked ? first.integ : -1);
  print_figure("lock_time_nominal_us", first.time_us);
  print_figure("lock_time_us", sweep.worst_us);
  print_figure("lock_runs", sweep.runs);
  print_figure("lock_failures", sweep.failures);
}

bool track_mode(const datcor::Params& params, const Settings& settings, Speed& speed,
                std::unique_ptr<datcor::Simulation>* keep = nullptr) {
  speed.begin();
  auto lane = datcor::make_lane(params, settings.setup, 1.0);
  const datcor::LockResult lock = datcor::run_to_lock(*lane, lock_limit_s);
  if (!lock.locked) {
    speed.add(*lane);
    std::cerr << "datcor_model: the lane did not lock before tracking\n";
    return false;
  }
  const datcor::TrackResult result = datcor::track(*lane, settings.jitter, settings.bits);
  speed.add(*lane);
  print_figure("errors", static_cast<double>(result.errors));
  print_figure("tracked_bits", static_cast<double>(result.tracked_bits));
  print_figure("lock_losses", static_cast<double>(result.lock_losses));
  print_figure("ppm", settings.setup.ppm);
  print_figure("sj_uipp", settings.jitter.sj_uipp);
  print_figure("sj_hz", settings.jitter.sj_hz);
  print_figure("rj_ui_rms", settings.jitter.rj_ui_rms);
  print_figure("track_bits_per_cpu_second", result.cpu_s > 0 ? result.bits / result.cpu_s : 0.0);
  if (keep) *keep = std::move(lane);
  return true;
}

// One step of the tolerance search: lock, then step_bits with the jitter.
bool tolerance_step(const datcor::Params& params, const Settings& settings, double amplitude, Speed& speed) {
  speed.begin();
  auto lane = datcor::make_lane(params, settings.setup, 1.0);
  const datcor::LockResult lock = datcor::run_to_lock(*lane, lock_limit_s);
  if (!lock.locked) {
    speed.add(*lane);
    return false;
  }
  datcor::Jitter jitter = settings.jitter;
  jitter.sj_uipp = amplitude;
  const datcor::TrackResult result = datcor::track(*lane, jitter, settings.step_bits);
  speed.add(*lane);
  return result.errors == 0 && result.tracked_bits > 0;
}

void tolerance_mode(const datcor::Params& params, const Settings& settings, Speed& speed) {
  constexpr int doublings = 5;
  constexpr int halvings = 6;
  constexpr double ceiling = 8.0;
  double pass = 0.0;
  double fail = -1.0;
  double amplitude = settings.jitter.sj_uipp > 0 ? settings.jitter.sj_uipp : 0.3;
  int steps = 0;

  for (int i = 0; i <= doublings; ++i) {
    ++steps;
    if (!tolerance_step(params, settings, amplitude, speed)) {
      fail = amplitude;
      break;
    }
    pass = amplitude;
    if (amplitude >= ceiling) break;
    amplitude = std::min(2 * amplitude, ceiling);
  }
  if (fail > 0) {
    for (int i = 0; i < halvings; ++i) {
      const double middle = 0.5 * (pass + fail);
      ++steps;
      if (tolerance_step(params, settings, middle, speed))
        pass = middle;
      else
        fail = middle;
    }
  }
  print_figure("jitter_tolerance_uipp", pass);
  print_figure("tolerance_fail_uipp", fail > 0 ? fail : -1.0);
  print_figure("tolerance_steps", steps);
  print_figure("step_bits", static_cast<double>(settings.step_bits));
  print_figure("sj_hz", settings.jitter.sj_hz);
  print_figure("rj_ui_rms", settings.jitter.rj_ui_rms);
}

bool eye_mode(const datcor::Params& params, const Settings& settings, Speed& speed) {
  speed.begin();
  auto lane = datcor::make_lane(params, settings.setup, 1.0);
  const datcor::LockResult lock = datcor::run_to_lock(*lane, lock_limit_s);
  speed.add(*lane);
  const datcor::SummerEye eye = datcor::summer_eye(params, eye_steps_per_ui);
  speed.begin();
  print_figure("eye_width_ui", eye.width_ui);
  print_figure("eye_height_mv", eye.height_v * 1e3);
  print_figure("eye_centre_s", eye.centre_s);
  print_figure("band", lock.band);
  print_figure("fine", lock.fine);
  print_figure("integ", lock.integ);
  print_figure("locked", lock.locked ? 1 : 0);
  return lock.locked;
}

void margin_figures(datcor::Simulation& lane, const datcor::Params& params) {
  const datcor::MarginScan scan = datcor::margin_scan(lane, params);
  print_figure("margin_found", scan.found ? 1 : 0);
  print_figure("margin_open_low_code", scan.open_low);
  print_figure("margin_open_high_code", scan.open_high);
  print_figure("margin_mv", scan.found ? scan.margin_v * 1e3 : 0.0);
}

void bathtub_mode(const datcor::Params& params, const Settings& settings, Speed& speed, bool scan) {
  constexpr double reach_ui = 0.5;
  std::vector<datcor::BathtubStep> steps;
  for (double offset : datcor::bathtub_offsets(settings.offset_step_ui, reach_ui)) {
    const std::clock_t start = std::clock();
    steps.push_back(datcor::bathtub_step(params, settings.setup, settings.jitter, offset, settings.step_bits));
    speed.add(static_cast<double>(steps.back().compared),
              static_cast<double>(std::clock() - start) / CLOCKS_PER_SEC);
    std::cout << "bathtub_step = " << offset << ',' << steps.back().errors << ',' << steps.back().compared << ','
              << (steps.back().locked ? 1 : 0) << '\n';
  }
  const datcor::BathtubOpening opening = datcor::bathtub_opening(steps);
  print_figure("bathtub_open_low_ui", opening.low_ui);
  print_figure("bathtub_open_high_ui", opening.high_ui);
  print_figure("bathtub_steps", static_cast<double>(steps.size()));
  print_figure("step_bits", static_cast<double>(settings.step_bits));
  print_figure("sj_uipp", settings.jitter.sj_uipp);
  print_figure("sj_hz", settings.jitter.sj_hz);
  print_figure("rj_ui_rms", settings.jitter.rj_ui_rms);
  if (!scan) return;

  // monitor codes on a lane locked without sinusoidal jitter
  speed.begin();
  auto lane = datcor::make_lane(params, settings.setup, 1.0);
  if (!datcor::run_to_lock(*lane, lock_limit_s).locked) throw std::runtime_error("the lane did not lock before the monitor scan");
  const std::vector<int> counts = datcor::monitor_counts(*lane);
  speed.add(*lane);
  for (std::size_t code = 0; code < counts.size(); ++code) std::cout << "monitor_step = " << code << ',' << counts[code] << '\n';
}

// "AMP_UIPP,FREQ_HZ"
void parse_sj(const datcor::Args& args, datcor::Jitter& jitter) {
  if (!args.has("sj")) return;
  const auto items = args.list("sj");
  if (items.size() != 2) throw std::runtime_error("--sj needs AMP_UIPP,FREQ_HZ");
  std::size_t used = 0;
  jitter.sj_uipp = std::stod(items[0], &used);
  if (used != items[0].size()) throw std::runtime_error("--sj amplitude is not a number");
  jitter.sj_hz = std::stod(items[1], &used);
  if (used != items[1].size()) throw std::runtime_error("--sj frequency is not a number");
  if (jitter.sj_uipp < 0 || !(jitter.sj_hz > 0)) throw std::runtime_error("--sj needs a non-negative amplitude and a positive frequency");
}

}  // namespace

int main(int argc, char** argv) {
  Settings settings;
  datcor::Params params;
  std::string mode;
  bool scan = false;

  // arguments
  try {
    const datcor::Args args(argc, argv,
                            {"params", "mode", "bits", "ppm", "sj", "rj", "seed", "scan", "step-bits", "trace",
                             "offset-step"});
    mode = args.text("mode");
    if (mode != "lock" && mode != "track" && mode != "tolerance" && mode != "eye" && mode != "bathtub" && mode != "all")
      throw std::runtime_error("--mode must be lock, track, tolerance, eye, bathtub or all");
    params = datcor::load_params(args.text("params"));
    for (const char* key : {"bits", "step-bits"}) {
      if (!args.has(key)) continue;
      const double value = args.number(key);
      if (!(value >= 1 && value <= 1e10)) throw std::runtime_error(std::string("--") + key + " must lie in 1 to 1e10");
      (std::string(key) == "bits" ? settings.bits : settings.step_bits) = static_cast<std::uint64_t>(value);
    }
    settings.setup.ppm = args.number("ppm", 0.0);
    settings.jitter.sj_uipp = 0.3;
    settings.jitter.sj_hz = 1e6;
    parse_sj(args, settings.jitter);
    settings.jitter.rj_ui_rms = args.number("rj", 0.02);
    if (settings.jitter.rj_ui_rms < 0) throw std::runtime_error("--rj must not be negative");
    settings.setup.rj_ui_rms = settings.jitter.rj_ui_rms;
    if (args.has("seed")) {
      const long long seed = args.integer("seed");
      if (seed < 0) throw std::runtime_error("--seed must not be negative");
      settings.setup.options.jitter_seed = static_cast<std::uint64_t>(seed);
      settings.setup.prbs_seed = static_cast<std::uint64_t>(seed % 127) + 1;
    }
    if (args.has("scan")) {
      if (args.text("scan") != "margin") throw std::runtime_error("--scan takes only margin");
      datcor::require_monitor(params);
      scan = true;
    }
    if (args.has("trace")) settings.setup.trace_path = args.text("trace");
    if (args.has("offset-step")) {
      if (mode != "bathtub") throw std::runtime_error("--offset-step needs --mode bathtub");
      settings.offset_step_ui = args.number("offset-step");
      if (!(settings.offset_step_ui >= 1.0 / 256 && settings.offset_step_ui <= 0.5))
        throw std::runtime_error("--offset-step must lie in 1/256 to 0.5 UI");
    }
  } catch (const std::exception& error) {
    std::cerr << "datcor_model: " << error.what() << '\n';
    return 2;
  }

  // runs
  try {
    Speed speed;
    bool ok = true;
    if (mode == "lock") lock_mode(params, settings, speed);
    if (mode == "track") ok = track_mode(params, settings, speed);
    if (mode == "tolerance") tolerance_mode(params, settings, speed);
    if (mode == "eye") ok = eye_mode(params, settings, speed);
    if (mode == "bathtub") bathtub_mode(params, settings, speed, scan);
    if (mode == "all") {
      lock_mode(params, settings, speed);
      std::unique_ptr<datcor::Simulation> lane;
      ok = track_mode(params, settings, speed, &lane);
      if (ok && scan) margin_figures(*lane, params);
    }
    print_figure("bits_per_cpu_second", speed.per_second());
    return ok ? 0 : 1;
  } catch (const std::exception& error) {
    std::cerr << "datcor_model: " << error.what() << '\n';
    return 1;
  }
}
