// ============================================================================
// logic_bench.cpp  datcor_logic cases around the lane model
// ============================================================================
#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <exception>
#include <functional>
#include <iostream>
#include <memory>
#include <set>
#include <string>
#include <vector>

#include "args.hpp"
#include "modes.hpp"
#include "params.hpp"
#include "prbs.hpp"
#include "simulation.hpp"

namespace {

using datcor::Simulation;
using datcor::SourceMode;

// ----------------------------------------------------------------------------
// Register map and states of datcor_logic
// ----------------------------------------------------------------------------
namespace address {
constexpr int control      = 0x0;
constexpr int status       = 0x1;
constexpr int fine_hold    = 0x2;
constexpr int errors       = 0x5;
constexpr int scan_control = 0x6;
constexpr int scan_low     = 0x7;
constexpr int scan_high    = 0x8;
constexpr int scan_count   = 0x9;
constexpr int scan_open_lo = 0xA;
constexpr int scan_open_hi = 0xB;
constexpr int band         = 0xC;
constexpr int fine         = 0xD;
constexpr int votes        = 0xF;
}  // namespace address

namespace status {
constexpr int state     = 0x07;
constexpr int lock      = 0x08;
constexpr int timeout   = 0x10;
constexpr int loss      = 0x20;
constexpr int reacquire = 0x40;
}  // namespace status

namespace control {
constexpr int restart  = 0x01;
constexpr int unstable = 0x10;
}  // namespace control

enum State { start = 0, band = 1, frequency = 2, phase = 3, check = 4, locked = 5, wait = 6 };

constexpr double lock_limit_s = 100e-6;
constexpr double target_hz    = 750e6;

// ----------------------------------------------------------------------------
// Case bookkeeping
// ----------------------------------------------------------------------------
class Case {
 public:
  explicit Case(std::string name) : name_(std::move(name)) {}

  void expect(bool condition, const std::string& what) {
    ++checks_;
    if (!condition) misses_.push_back(what);
  }
  void note(const std::string& text) { notes_ += (notes_.empty() ? "" : ", ") + text; }
  void error(const std::string& text) { misses_.push_back("stopped: " + text); }

  bool passed() const { return misses_.empty() && checks_ > 0; }
  const std::string& name() const { return name_; }
  std::string report() const {
    std::string text = "case " + name_ + (passed() ? "  pass" : "  FAIL");
    if (checks_ == 0) text += "  (no check ran)";
    for (const auto& miss : misses_) text += "  [" + miss + "]";
    if (!notes_.empty()) text += "  " + notes_;
    return text;
  }

 private:
  std::string name_;
  int checks_ = 0;
  std::vector<std::string> misses_;
  std::string notes_;
};

std::string format(const char* pattern, double a, double b = 0, double c = 0, double d = 0) {
  char text[200];
  std::snprintf(text, sizeof text, pattern, a, b, c, d);
  return text;
}

// ----------------------------------------------------------------------------
// Lane helpers
// ----------------------------------------------------------------------------
std::unique_ptr<Simulation> lane_at(const datcor::Params& params, double scale, double ppm = 0.0) {
  datcor::LaneSetup setup;
  setup.ppm = ppm;
  return datcor::make_lane(params, setup, scale);
}

double since_release_us(const Simulation& lane) { return (lane.time() - lane.reset_release_time()) * 1e6; }

// Runs until lock or time-out, within limit_s more.
bool lock_within(Simulation& lane, double limit_s) {
  lane.run_until([](const Simulation& s) { return s.outputs().lock || s.outputs().timeout; },
                 static_cast<std::uint64_t>(std::ceil(limit_s / lane.ui_sent())));
  return lane.outputs().lock;
}

// Runs for seconds; true when lock held at every reference edge.
bool hold_lock(Simulation& lane, double seconds) {
  const bool lost = lane.run_until([](const Simulation& s) { return !s.outputs().lock; },
                                   static_cast<std::uint64_t>(std::ceil(seconds / lane.ui_sent())));
  return !lost;
}

// Runs to the time-out, noting whether lock was ever asserted.
bool run_to_timeout(Simulation& lane, double limit_s) {
  bool ever_locked = false;
  lane.run_until([&](const Simulation& s) {
    ever_locked = ever_locked || s.outputs().lock;
    return s.outputs().timeout;
  }, static_cast<std::uint64_t>(std::ceil(limit_s / lane.ui_sent())));
  return ever_locked;
}

// Table scale that puts the target at the given fraction of the way from
// band to band + 1, at the hold code.
double scale_in_band(const datcor::Params& params, int band, double fraction) {
  const datcor::RingTable table(params);
  const double low = table.frequency(band, datcor::fine_hold_code);
  const double high = table.frequency(band + 1, datcor::fine_hold_code);
  return target_hz / (low + fraction * (high - low));
}

// Ring frequency at the codes with integ at mid-scale, over the target.
double code_error(const Simulation& lane) {
  const auto& out = lane.outputs();
  return lane.ring_table().lookup(out.band, out.fine, 32) * lane.table_scale() / target_hz - 1;
}

std::uint64_t bits_in(const Simulation& lane, double seconds) {
  return static_cast<std::uint64_t>(std::ceil(seconds / lane.ui_sent()));
}

bool lock_unstable(Simulation& lane) { return (lane.read_register(address::control) & control::unstable) != 0; }

// ----------------------------------------------------------------------------
// Checker reference
// ----------------------------------------------------------------------------
// Errors that the self-synchronising checker must count on a sent sequence:
// prediction misses and runs longer than the order, from bit 31 on.
int checker_errors(const std::vector<int>& bits, int order) {
  const int tap = order == 7 ? 6 : order == 15 ? 14 : 28;
  int errors = 0;
  for (std::size_t n = 31; n < bits.size(); ++n) {
    bool miss = bits[n] != (bits[n - order] ^ bits[n - tap]);
    bool run = true;
    for (int j = 1; j <= order; ++j) run = run && bits[n - j] == bits[n];
    if (miss || run) ++errors;
  }
  return errors;
}

// ============================================================================
// Acquisition
// ============================================================================
void lock_in_band(Case& c, const datcor::Params& params, int band, double fraction) {
  auto lane = lane_at(params, scale_in_band(params, band, fraction));
  const bool locked = lock_within(*lane, lock_limit_s);
  const auto out = lane->outputs();
  const double time_us = since_release_us(*lane);
  const double residual = code_error(*lane);
  c.expect(locked, "no lock within 100 us");
  c.expect(!out.timeout, "time-out");
  c.expect(out.band == band, format("band %g, expected %g", out.band, band));
  c.expect(std::fabs(residual) < 2.5e-3, format("codes %.3f%% off the target", residual * 100));
  c.expect(hold_lock(*lane, 20e-6), "lock lost within 20 us");
  const int integ = lane->outputs().integ;
  c.expect(integ > 8 && integ < 56, format("integ %g near a rail", integ));
  c.note(format("lock %.1f us, band %g, fine %g, integ %g", time_us, out.band, out.fine, integ));
  c.note(format("codes %+.3f%%", residual * 100));
}

// pd_en against the state read from STATUS. A sample counts only when two
// reads around it agree, so a state change between them cannot blur it.
void detector_enable(Case& c, const datcor::Params& params) {
  auto lane = lane_at(params, scale_in_band(params, 12, 0.5));
  std::set<int> seen;
  std::vector<int> order;
  int wrong = 0;
  int samples = 0;
  int enabled_in_phase = 0;
  for (int poll = 0; poll < 600 && !lane->outputs().lock && !lane->outputs().timeout; ++poll) {
    lane->run_for(0.2e-6);
    const int before = lane->read_register(address::status);
    const bool pd_en = lane->outputs().pd_en;
    const int after = lane->read_register(address::status);
    if ((before & status::state) != (after & status::state)) continue;
    const int state = before & status::state;
    ++samples;
    if (order.empty() || order.back() != state) order.push_back(state);
    seen.insert(state);
    if ((state == start || state == band || state == frequency) && pd_en) ++wrong;
    if ((state == phase || state == check) && pd_en) ++enabled_in_phase;
  }
  c.expect(lane->outputs().lock, "no lock");
  c.expect(seen.count(band) && seen.count(frequency), "band or frequency state never sampled");
  c.expect(wrong == 0, format("pd_en high in %g samples of start, band or frequency", wrong));
  c.expect(enabled_in_phase > 0, "pd_en never high in phase or check");
  const std::vector<int> expected{start, band, frequency, phase, check, locked};
  bool in_order = true;
  for (std::size_t i = 0, j = 0; i < order.size(); ++i) {
    while (j < expected.size() && expected[j] != order[i]) ++j;
    in_order = in_order && j < expected.size();
  }
  c.expect(in_order, "states out of order");
  c.note(format("%g samples, %g with pd_en in phase or check", samples, enabled_in_phase));
}

// The far end runs off the reference by about two counts of 1024, the most
// that the frequency state can pass, so integ must take it up.
void residual_at_edge(Case& c, const datcor::Params& params, double ppm) {
  auto lane = lane_at(params, scale_in_band(params, 10, 0.5), ppm);
  const bool locked = lock_within(*lane, lock_limit_s);
  const double time_us = since_release_us(*lane);
  const int integ_at_lock = lane->outputs().integ;
  c.expect(locked, "no lock within 100 us");
  c.expect(!lane->outputs().timeout, "time-out");
  c.expect(hold_lock(*lane, 30e-6), "lock lost within 30 us");
  const int integ = lane->outputs().integ;
  const int moved = integ - 32;
  c.expect(moved * ppm > 0 && std::abs(moved) >= 4, format("integ %g does not take up %+g ppm", integ, ppm));
  c.expect(integ > 4 && integ < 60, format("integ %g at a rail", integ));
  c.note(format("lock %.1f us, fine %g, integ %g at lock, %g 30 us later", time_us, lane->outputs().fine,
                integ_at_lock, integ));
}

// A restart from CONTROL after the time-out of a reference outside every
// band, with the ring brought back in range, must clear the flag and lock.
void restart_after_timeout(Case& c, const datcor::Params& params) {
  auto lane = lane_at(params, 0.5);
  lane->run_until([](const Simulation& s) { return s.outputs().timeout; },
                  static_cast<std::uint64_t>(120e-6 / lane->ui_sent()));
  c.expect(lane->outputs().timeout, "no time-out");
  lane->set_table_scale(scale_in_band(params, 10, 0.5));
  lane->run_for(5e-6);
  c.expect(lane->outputs().timeout && !lane->outputs().lock, "flag not held until the restart");
  const double restart_at = lane->time();
  lane->write_register(address::control, 0x1);
  lane->run_for(0.1e-6);
  c.expect(!lane->outputs().timeout, "restart left the flag set");
  const bool locked = lock_within(*lane, lock_limit_s);
  c.expect(locked, "no lock after the restart");
  c.note(format("lock %.1f us after the restart", (lane->time() - restart_at) * 1e6));
}

// PRBS31 with the checker set to 31, then one flipped bit; and PRBS7 with
// the checker left at 31, which must end in the check time-out.
void prbs31_check(Case& c, const datcor::Params& params) {
  constexpr std::uint64_t seed = 0x1234567;
  auto lane = lane_at(params, scale_in_band(params, 10, 0.5));
  lane->set_pattern(SourceMode::prbs, 31, seed);
  lane->run_for(0.3e-6);
  lane->write_register(address::control, 0x4);
  const bool locked = lock_within(*lane, lock_limit_s);
  c.expect(locked, "no lock on PRBS31");
  if (!locked) return;
  lane->run_for(5e-6);
  lane->write_register(address::errors, 0);
  const std::uint64_t at = lane->bits_sent() + 3000;
  lane->inject_error(at);
  c.expect(hold_lock(*lane, 20e-6), "lock lost");
  auto bits = datcor::prbs_bits(31, seed, at + 64);
  const int before = checker_errors(bits, 31);
  bits[at] ^= 1;
  const int expected = checker_errors(bits, 31) - before;
  const int counted = lane->read_register(address::errors);
  c.expect(counted == expected, format("%g checker errors, expected %g", counted, expected));
  c.note(format("errors %g for one flipped bit", counted));
}

void prbs_order_mismatch(Case& c, const datcor::Params& params) {
  auto lane = lane_at(params, scale_in_band(params, 10, 0.5));
  lane->run_for(0.3e-6);
  lane->write_register(address::control, 0x4);
  const bool ever_locked = run_to_timeout(*lane, 120e-6);
  const int read = lane->read_register(address::status);
  c.expect(lane->outputs().timeout && !ever_locked, "locked, or no time-out");
  c.expect((read & status::state) == check, format("stopped in state %g, not check", read & status::state));
  c.note(format("time-out at %.1f us", since_release_us(*lane)));
}

void outside_bands(Case& c, const datcor::Params& params, double scale, int rail_band, int rail_fine,
                   int& flagged) {
  auto lane = lane_at(params, scale);
  const bool ever_locked = run_to_timeout(*lane, 120e-6);
  const auto out = lane->outputs();
  const int read = lane->read_register(address::status);
  c.expect(out.timeout, "no time-out within 120 us");
  c.expect(!ever_locked, "lock asserted");
  c.expect((read & status::state) == frequency, format("stopped in state %g, not frequency", read & status::state));
  c.expect((read & status::timeout) != 0, "STATUS shows no time-out");
  c.expect(out.band == rail_band && out.fine == rail_fine,
           format("codes %g, %g, expected %g, %g", out.band, out.fine, rail_band, rail_fine));
  const double at_us = since_release_us(*lane);
  // 1 us of start and about 8 us of band search come before the frequency state
  c.expect(at_us > 77 && at_us < 81, format("time-out at %.1f us, not 70 us into the frequency state", at_us));
  lane->run_for(10e-6);
  c.expect(lane->outputs().timeout && !lane->outputs().pd_en && lane->outputs().band == rail_band &&
               lane->outputs().fine == rail_fine,
           "codes or flag not held after the time-out");
  if (out.timeout && !ever_locked && (read & status::state) == frequency) ++flagged;
  c.note(format("time-out at %.1f us, band %g, fine %g", at_us, out.band, out.fine));
}

void silent_link(Case& c, const datcor::Params& params) {
  auto lane = lane_at(params, scale_in_band(params, 10, 0.5));
  lane->set_pattern(SourceMode::silent);
  const bool ever_locked = run_to_timeout(*lane, 150e-6);
  const int read = lane->read_register(address::status);
  c.expect(lane->outputs().timeout, "no time-out within 150 us");
  c.expect(!ever_locked, "a silent link was declared locked");
  c.expect((read & status::state) == phase, format("stopped in state %g, not phase", read & status::state));
  c.note(format("time-out at %.1f us in state %g", since_release_us(*lane), read & status::state));
}

// ============================================================================
// Locked behaviour
// ============================================================================
std::unique_ptr<Simulation> locked_lane(Case& c, const datcor::Params& params, double scale) {
  auto lane = lane_at(params, scale);
  const bool locked = lock_within(*lane, lock_limit_s);
  c.expect(locked, "no first lock");
  if (!locked) return nullptr;
  lane->run_for(5e-6);
  return lane;
}

void payload_after_lock(Case& c, const datcor::Params& params) {
  auto lane = locked_lane(c, params, scale_in_band(params, 10, 0.5));
  if (!lane) return;
  lane->write_register(address::errors, 0);
  c.expect(hold_lock(*lane, 10e-6), "lock lost on PRBS");
  const int clean = lane->read_register(address::errors);
  c.expect(clean == 0, format("%g checker errors on clean PRBS", clean));
  lane->set_pattern(SourceMode::payload);
  const bool kept = hold_lock(*lane, 60e-6);
  const int counted = lane->read_register(address::errors);
  c.expect(kept, "payload dropped lock");
  c.expect(lane->outputs().rx_valid, "rx_valid low on payload");
  c.expect(counted > 100, format("only %g checker errors counted on payload", counted));
  c.note(format("errors %g on PRBS, %g on payload", clean, counted));
}

void single_error(Case& c, const datcor::Params& params) {
  auto lane = locked_lane(c, params, scale_in_band(params, 10, 0.5));
  if (!lane) return;
  lane->write_register(address::errors, 0);
  lane->run_for(2e-6);
  const std::uint64_t at = lane->bits_sent() + 3000;
  lane->inject_error(at);
  const bool kept = hold_lock(*lane, 20e-6);
  const int counted = lane->read_register(address::errors);

  // checker's answer on the same bits
  auto bits = datcor::prbs_bits(7, 0x7F, at + 64);
  const int before = checker_errors(bits, 7);
  bits[at] ^= 1;
  const int expected = checker_errors(bits, 7) - before;
  c.expect(kept, "one bit error dropped lock");
  c.expect(counted == expected, format("%g checker errors, expected %g", counted, expected));
  c.note(format("errors %g for one flipped bit", counted));
}

// The ring slows by 1.5% over 300 us after lock, far more than integ spans.
void slow_ramp(Case& c, const datcor::Params& params) {
  const double scale = scale_in_band(params, 10, 0.5);
  auto lane = locked_lane(c, params, scale);
  if (!lane) return;
  const int fine_before = lane->outputs().fine;
  lane->ramp_table_scale(scale * 0.985, 300e-6);
  int lowest = 63;
  int highest = 0;
  const bool lost = lane->run_until([&](const Simulation& s) {
    lowest = std::min(lowest, s.outputs().integ);
    highest = std::max(highest, s.outputs().integ);
    return !s.outputs().lock;
  }, static_cast<std::uint64_t>(320e-6 / lane->ui_sent()));
  const int moved = lane->outputs().fine - fine_before;
  c.expect(!lost, "lock lost during the ramp");
  c.expect(moved >= 15, format("fine moved %g codes, expected at least 15 up", moved));
  c.expect(lowest > 4 && highest < 60, format("integ reached %g to %g", lowest, highest));
  c.note(format("fine %g to %g, integ %g to %g", fine_before, lane->outputs().fine, lowest, highest));
}

// ============================================================================
// Loss and re-acquisition
// ============================================================================
// Lock lost on a ring step of 3% while the far end sends payload.
void relock_on_payload(Case& c, const datcor::Params& params) {
  const double scale = scale_in_band(params, 10, 0.5);
  auto lane = locked_lane(c, params, scale);
  if (!lane) return;
  lane->set_pattern(SourceMode::payload);
  lane->run_for(10e-6);
  lane->set_table_scale(scale * 1.03);
  lane->run_until([](const Simulation& s) { return !s.outputs().lock; }, static_cast<std::uint64_t>(20e-6 / lane->ui_sent()));
  c.expect(!lane->outputs().lock, "lock not lost on a 3% step");
  const double lost_at = lane->time();
  const bool again = lock_within(*lane, lock_limit_s);
  const int read = lane->read_register(address::status);
  c.expect(again, "no lock again on payload");
  c.expect(!lane->outputs().timeout, "time-out");
  c.expect((read & status::reacquire) != 0, "STATUS shows no re-acquisition");
  c.expect(!lock_unstable(*lane), "lock unstable set by one re-acquisition");
  c.note(format("lock again after %.1f us", (lane->time() - lost_at) * 1e6));
}

// fine drifts at least 30 codes after lock, then lock is lost.
void relock_after_drift(Case& c, const datcor::Params& params) {
  const double scale = scale_in_band(params, 10, 0.5);
  auto lane = locked_lane(c, params, scale);
  if (!lane) return;
  const int fine_locked = lane->outputs().fine;
  lane->ramp_table_scale(scale * 0.972, 400e-6);
  const bool kept = hold_lock(*lane, 410e-6);
  const int fine_drifted = lane->outputs().fine;
  c.expect(kept, "lock lost during the drift");
  c.expect(fine_drifted - fine_locked >= 30, format("fine drifted %g codes only", fine_drifted - fine_locked));
  lane->set_table_scale(scale * 0.972 * 1.03);
  lane->run_until([](const Simulation& s) { return !s.outputs().lock; }, static_cast<std::uint64_t>(20e-6 / lane->ui_sent()));
  c.expect(!lane->outputs().lock, "lock not lost on a 3% step");
  const double lost_at = lane->time();
  const bool again = lock_within(*lane, lock_limit_s);
  c.expect(again, "no lock again");
  c.expect(!lane->outputs().timeout, "time-out");
  c.expect(!lock_unstable(*lane), "lock unstable set by one re-acquisition");
  c.note(format("fine %g, drifted to %g, lock again after %.1f us with fine %g", fine_locked, fine_drifted,
                (lane->time() - lost_at) * 1e6, lane->outputs().fine));
}

void silent_after_lock(Case& c, const datcor::Params& params) {
  auto lane = locked_lane(c, params, scale_in_band(params, 10, 0.5));
  if (!lane) return;
  lane->set_pattern(SourceMode::silent);
  const double silent_at = lane->time();
  lane->run_until([](const Simulation& s) { return !s.outputs().lock; }, static_cast<std::uint64_t>(10e-6 / lane->ui_sent()));
  const double left_us = (lane->time() - silent_at) * 1e6;
  c.expect(!lane->outputs().lock, "still locked 10 us after the link went silent");
  lane->run_for(100e-6);
  const int read = lane->read_register(address::status);
  c.expect((read & status::state) == wait, format("state %g after 100 us of silence, not wait", read & status::state));
  c.expect((read & status::loss) != 0, "STATUS shows no loss of signal");
  c.expect(!lane->outputs().timeout && !lane->outputs().lock, "time-out or lock during silence");
  lane->set_pattern(SourceMode::payload);
  const double back_at = lane->time();
  const bool again = lock_within(*lane, lock_limit_s);
  c.expect(again, "no lock after transitions came back");
  c.expect(!lane->outputs().timeout, "time-out");
  c.note(format("left lock after %.2f us, lock again after %.1f us", left_us, (lane->time() - back_at) * 1e6));
}

// ============================================================================
// Recovery
// ============================================================================

// STATUS polled every 0.2 us
bool reach_state(Simulation& lane, int state, double limit_s) {
  const int polls = static_cast<int>(std::ceil(limit_s / 0.2e-6));
  for (int poll = 0; poll <= polls && !lane.outputs().timeout; ++poll) {
    if (datcor::read_state(lane) == state) return true;
    lane.run_for(0.2e-6);
  }
  return false;
}

// pd_en rises on the entry to phase
bool reach_phase(Simulation& lane, double limit_s) {
  lane.run_until([](const Simulation& s) { return s.outputs().pd_en || s.outputs().timeout; }, bits_in(lane, limit_s));
  return lane.outputs().pd_en && !lane.outputs().timeout;
}

// Locked, silent until wait, then payload again with the loss cleared.
std::unique_ptr<Simulation> waiting_lane(Case& c, const datcor::Params& params) {
  auto lane = locked_lane(c, params, scale_in_band(params, 10, 0.5));
  if (!lane) return nullptr;
  lane->set_pattern(SourceMode::silent);
  const bool waiting = reach_state(*lane, wait, 20e-6);
  c.expect(waiting, "no wait within 20 us of silence");
  if (!waiting) return nullptr;
  lane->set_pattern(SourceMode::payload);
  lane->write_register(address::status, status::loss);
  return lane;
}

// The far end stops for pause_s. The phase time-out inside the pause must
// return to wait with the loss shown, and payload must then lock again.
void pause_and_return(Case& c, Simulation& lane, double pause_s) {
  lane.set_pattern(SourceMode::silent);
  lane.run_for(pause_s);
  const int read = lane.read_register(address::status);
  c.expect(!lane.outputs().timeout, "time-out during the pause");
  c.expect((read & status::state) == wait, format("state %g at the end of the pause, not wait", read & status::state));
  c.expect((read & status::loss) != 0, "STATUS shows no loss after the pause");
  lane.set_pattern(SourceMode::payload);
  const double back_at = lane.time();
  const bool again = lock_within(lane, lock_limit_s);
  c.expect(again, "no lock after the pause");
  c.expect(!lane.outputs().timeout, "time-out");
  c.expect(!lock_unstable(lane), "lock unstable set");
  if (again) c.note(format("lock again %.1f us after the pause", (lane.time() - back_at) * 1e6));
}

void second_pause_in_phase(Case& c, const datcor::Params& params) {
  auto lane = waiting_lane(c, params);
  if (!lane) return;
  const bool phase = reach_phase(*lane, lock_limit_s);
  c.expect(phase, "re-acquisition did not reach phase");
  if (phase) pause_and_return(c, *lane, 30e-6);
}

// Band and frequency count the free ring, so only phase times out.
void second_pause_from_frequency(Case& c, const datcor::Params& params) {
  auto lane = waiting_lane(c, params);
  if (!lane) return;
  const bool frequency_reached = reach_state(*lane, frequency, 20e-6);
  c.expect(frequency_reached, "re-acquisition did not reach frequency");
  if (frequency_reached) pause_and_return(c, *lane, 80e-6);
}

// Every re-acquisition meets a pause in phase. The first three return to
// wait, and the fourth time-out in a row is flagged.
void pauses_in_a_row(Case& c, const datcor::Params& params) {
  auto lane = waiting_lane(c, params);
  if (!lane) return;
  for (int pause = 1; pause <= 4; ++pause) {
    if (!reach_phase(*lane, lock_limit_s)) {
      c.expect(false, format("re-acquisition %g did not reach phase", pause));
      return;
    }
    lane->set_pattern(SourceMode::silent);
    lane->run_for(30e-6);
    const int state = datcor::read_state(*lane);
    const bool flagged = lane->outputs().timeout;
    if (pause < 4) {
      c.expect(!flagged && state == wait, format("pause %g ended in state %g with time-out %g", pause, state, flagged));
      lane->set_pattern(SourceMode::payload);
    } else {
      c.expect(flagged && state == phase, format("fourth pause ended in state %g with time-out %g", state, flagged));
    }
  }
  lane->set_pattern(SourceMode::payload);
  lane->run_for(20e-6);
  c.expect(lane->outputs().timeout && !lane->outputs().lock, "flag not held after the fourth pause");
  c.note(format("time-out at %.1f us, on the fourth pause", since_release_us(*lane) - 20));
}

// After a disturbance of a locked lane: lock must drop within lose_s, then
// the re-acquisition runs to its time-out within timeout_s.
struct LossEnd {
  bool lost = false;
  bool relocked = false;
  bool timed_out = false;
  double after_us = 0.0;
  int state = -1;
};

LossEnd lose_to_timeout(Simulation& lane, double lose_s, double timeout_s) {
  LossEnd end;
  lane.run_until([](const Simulation& s) { return !s.outputs().lock; }, bits_in(lane, lose_s));
  end.lost = !lane.outputs().lock;
  const double lost_at = lane.time();
  end.relocked = run_to_timeout(lane, timeout_s);
  end.after_us = (lane.time() - lost_at) * 1e6;
  end.timed_out = lane.outputs().timeout;
  end.state = datcor::read_state(lane);
  return end;
}

// After lock the ring halves, outside every band. The re-acquisition's first
// frequency time-out must be flagged and held.
void bands_lost_after_lock(Case& c, const datcor::Params& params) {
  auto lane = locked_lane(c, params, scale_in_band(params, 10, 0.5));
  if (!lane) return;
  lane->set_table_scale(0.5);
  const LossEnd end = lose_to_timeout(*lane, 20e-6, 200e-6);
  const auto out = lane->outputs();
  c.expect(end.lost, "lock kept with the ring outside every band");
  c.expect(end.timed_out, "no time-out within 200 us");
  c.expect(!end.relocked, "lock asserted");
  c.expect(end.state == frequency, format("stopped in state %g, not frequency", end.state));
  c.expect(end.after_us < 90,
           format("time-out %.1f us after the loss, not in the first frequency state", end.after_us));
  c.expect(out.band == 31 && out.fine == 255, format("codes %g, %g, expected 31, 255", out.band, out.fine));
  lane->set_pattern(SourceMode::payload);
  lane->run_for(20e-6);
  c.expect(lane->outputs().timeout && lane->outputs().band == 31 && lane->outputs().fine == 255,
           "codes or flag not held after the time-out");
  c.note(format("time-out %.1f us after the loss", end.after_us));
}

// After lock the far end moves 2% fast, beyond what the detector pulls in.
// Votes arrive and never balance, so the phase time-out is flagged.
void far_end_off_after_lock(Case& c, const datcor::Params& params) {
  auto lane = locked_lane(c, params, scale_in_band(params, 10, 0.5));
  if (!lane) return;
  lane->set_ppm(20000);
  const LossEnd end = lose_to_timeout(*lane, 40e-6, 300e-6);
  c.expect(end.lost, "lock kept with the far end 2% off");
  c.expect(end.timed_out, "no time-out within 300 us");
  c.expect(!end.relocked, "lock asserted");
  c.expect(end.state == phase, format("stopped in state %g, not phase", end.state));
  c.expect(end.after_us < 90, format("time-out %.1f us after the loss, not in the first phase state", end.after_us));
  const int votes = lane->read_register(address::votes);
  c.expect(votes >= 64, format("VOTES %g at the time-out, the far end looks silent", votes));
  lane->run_for(20e-6);
  c.expect(lane->outputs().timeout && !lane->outputs().lock, "flag not held after the time-out");
  c.note(format("time-out %.1f us after the loss, VOTES %g", end.after_us, votes));
}

// Band is entered after a restart from locked, on each cycle from 3 before
// to 3 after the end of the running 1024-cycle window. Band must never take
// that window's count as its first decision.
void band_entry_on_window_end(Case& c, const datcor::Params& params) {
  const double cycle = 1.0 / params.reference_hz;
  // from the rising edge on which the write is issued to band's first start
  constexpr int restart_to_band = 97;
  std::set<int> placed;
  int locked_band = -1;
  for (int offset = -3; offset <= 3; ++offset) {
    auto lane = locked_lane(c, params, scale_in_band(params, 23, 0.5));
    if (!lane) return;
    locked_band = lane->outputs().band;
    const auto window = bits_in(*lane, 15e-6);
    const auto start = [](const Simulation& s) { return s.outputs().window_start; };
    const auto done = [](const Simulation& s) { return s.outputs().window_done; };

    lane->run_until(start, window);
    const double first_start = lane->time();
    lane->run_until(done, window);
    const long length = std::lround((lane->time() - first_start) / cycle);
    lane->run_until(start, window);
    const double window_end = lane->time() + length * cycle;
    const double issue = window_end + (offset - restart_to_band) * cycle;
    lane->run_until([&](const Simulation& s) { return s.time() >= issue - cycle / 4; }, window);
    lane->write_register(address::control, control::restart);
    lane->run_until(start, window);
    const int at = static_cast<int>(std::lround((lane->time() - window_end) / cycle));
    placed.insert(at);

    lane->run_for(12e-6);
    const int state = datcor::read_state(*lane);
    const int band = lane->outputs().band;
    c.expect(state == frequency, format("entry %+g: state %g 12 us later, not frequency", at, state));
    c.expect(band == locked_band, format("entry %+g: band %g, locked on %g", at, band, locked_band));
  }
  const std::set<int> every{-3, -2, -1, 0, 1, 2, 3};
  c.expect(placed == every, "band entry not placed on every cycle from -3 to +3");
  std::string text = "locked on band " + std::to_string(locked_band) + ", entries";
  for (int at : placed) text += format(" %+g", at);
  c.note(text);
}

// A far end at the edge of the lock range locks, rails integ and leaves,
// again and again. Lock unstable must rise, and a write of 1 or a restart
// must clear it.
void lock_unstable_far_end(Case& c, const datcor::Params& params, double ppm) {
  auto lane = lane_at(params, scale_in_band(params, 10, 0.5), ppm);
  int exits = 0;
  bool was_locked = false;
  bool flagged = false;
  const auto count_exits = [&](const Simulation& s) {
    if (was_locked && !s.outputs().lock) ++exits;
    was_locked = s.outputs().lock;
    return false;
  };
  for (int poll = 0; poll < 1500 && !flagged; ++poll) {
    lane->run_until(count_exits, bits_in(*lane, 1e-6));
    flagged = lock_unstable(*lane);
  }
  const double flagged_us = since_release_us(*lane);
  c.expect(flagged, format("lock unstable clear after %g exits from locked in 1.5 ms", exits));
  c.expect(exits >= 4, format("only %g exits from locked", exits));
  c.expect(!lane->outputs().timeout, "time-out");
  lane->write_register(address::control, control::unstable);
  c.expect(!lock_unstable(*lane), "a write of 1 left lock unstable set");
  if (flagged) c.note(format("lock unstable at %.0f us, after %g exits", flagged_us, exits));

  // set again, then cleared by a restart
  bool again = false;
  for (int poll = 0; poll < 1500 && !again; ++poll) {
    lane->run_for(1e-6);
    again = lock_unstable(*lane);
  }
  c.expect(again, "lock unstable not set again within 1.5 ms of the clear");
  lane->write_register(address::control, control::restart);
  c.expect(!lock_unstable(*lane), "a restart left lock unstable set");
}

// ============================================================================
// Counts and margin scan
// ============================================================================
// Flipped bits 3000 bits apart, ERRORS read every 0.2 us meanwhile. The
// model holds one pending flip at a time.
void errors_while_counting(Case& c, const datcor::Params& params) {
  auto lane = locked_lane(c, params, scale_in_band(params, 10, 0.5));
  if (!lane) return;
  lane->write_register(address::errors, 0);
  lane->run_for(2e-6);

  constexpr int flips = 16;
  std::vector<std::uint64_t> flipped;
  std::vector<int> reads;
  for (int poll = 0; poll < 4000 && (flipped.size() < flips || lane->bits_sent() < flipped.back() + 4000); ++poll) {
    if (flipped.size() < flips && (flipped.empty() || lane->bits_sent() > flipped.back())) {
      flipped.push_back(lane->bits_sent() + 3000);
      lane->inject_error(flipped.back());
    }
    lane->run_for(0.2e-6);
    reads.push_back(lane->read_register(address::errors));
  }

  auto bits = datcor::prbs_bits(7, 0x7F, flipped.back() + 64);
  const int before = checker_errors(bits, 7);
  for (auto index : flipped) bits[index] ^= 1;
  const int expected = checker_errors(bits, 7) - before;

  bool rising = true;
  for (std::size_t i = 1; i < reads.size(); ++i) rising = rising && reads[i] >= reads[i - 1];
  const std::set<int> values(reads.begin(), reads.end());
  c.expect(flipped.size() == flips, "not every bit was flipped");
  c.expect(lane->outputs().lock, "lock lost");
  c.expect(rising, "a read went down");
  c.expect(reads.back() == expected, format("%g errors counted, expected %g", reads.back(), expected));
  c.expect(*values.rbegin() <= expected, "a read above the final count");
  c.expect(values.size() >= flips / 2, format("only %g distinct reads", values.size()));
  c.note(format("%g reads, %g distinct, final %g", reads.size(), values.size(), reads.back()));
}

struct ScanResult {
  bool done = false;
  int open_low = -1, open_high = -1;
  std::vector<std::set<int>> seen = std::vector<std::set<int>>(64);   // SCAN_COUNT values read for each code
  int reads = 0;
  int count_at(int code) const { return seen[code].size() == 1 ? *seen[code].begin() : -1; }
};

// SCAN_COUNT is polled while the scan runs. While mon_code holds code m, it
// shows the count of code m - 1, and the last code's count once the scan is
// done. A read counts only when mon_code is the same before and after it.
ScanResult run_scan(Simulation& lane, int low, int high, bool count_ones = false) {
  ScanResult scan;
  lane.write_register(address::scan_low, low);
  lane.write_register(address::scan_high, high);
  lane.write_register(address::scan_control, count_ones ? 0x3 : 0x1);
  lane.run_for(0.3e-6);
  for (int poll = 0; poll < 20000; ++poll) {
    lane.run_for(0.1e-6);
    const int control = lane.read_register(address::scan_control);
    const int code = lane.outputs().mon_code;
    const int count = lane.read_register(address::scan_count);
    ++scan.reads;
    const bool done = !(control & 0x80) && (control & 0x40);
    if (done) {
      scan.seen[code].insert(count);
      scan.done = true;
      break;
    }
    if (code == lane.outputs().mon_code && code > low) scan.seen[code - 1].insert(count);
  }
  const int open_low = lane.read_register(address::scan_open_lo);
  const int open_high = lane.read_register(address::scan_open_hi);
  if (!(open_low & 0x80)) scan.open_low = open_low & 0x3F;
  if (!(open_high & 0x80)) scan.open_high = open_high & 0x3F;
  return scan;
}

// Every code's count must read the same each time it is read.
void margin_while_counting(Case& c, const datcor::Params& params) {
  auto lane = locked_lane(c, params, scale_in_band(params, 10, 0.5));
  if (!lane) return;
  const ScanResult scan = run_scan(*lane, 0, 63);
  c.expect(scan.done, "scan did not finish");
  int seen = 0;
  int torn = 0;
  for (const auto& values : scan.seen) {
    seen += !values.empty();
    torn += values.size() > 1;
  }
  c.expect(seen >= 60, format("counts of only %g codes seen", seen));
  c.expect(torn == 0, format("%g codes read with more than one count", torn));
  c.expect(scan.count_at(0) > 64 && scan.count_at(63) > 64,
           format("ends of the range count %g and %g, expected about 128 of 256", scan.count_at(0), scan.count_at(63)));
  c.expect(scan.open_low > 0 && scan.open_high < 63 && scan.open_low < scan.open_high, "no open region inside the range");
  bool zero_inside = scan.open_low >= 0;
  for (int code = std::max(scan.open_low, 0); code <= scan.open_high; ++code)
    zero_inside = zero_inside && scan.count_at(code) <= 0;
  c.expect(zero_inside, "a count above zero inside the open region");
  const bool closed_outside = scan.open_low > 0 && scan.count_at(scan.open_low - 1) > 0 && scan.open_high < 63 &&
                              scan.count_at(scan.open_high + 1) > 0;
  c.expect(closed_outside, "no count above zero just outside the open region");
  c.note(format("open %g to %g, %g reads, ends %g", scan.open_low, scan.open_high, scan.reads, scan.count_at(0)));
}

// The monitor's own offset moves the open region by offset / step codes,
// down for a positive offset and up for a negative one.
void margin_offset(Case& c, const datcor::Params& params) {
  const double step = params.monitor_mean(33) - params.monitor_mean(32);
  const double offset = 4 * step;
  ScanResult plain, raised, lowered;
  auto lane = locked_lane(c, params, scale_in_band(params, 10, 0.5));
  if (!lane) return;
  lane->set_sampler_offset(datcor::Sampler::mon, 0.0);
  plain = run_scan(*lane, 0, 63);
  lane->set_sampler_offset(datcor::Sampler::mon, offset);
  raised = run_scan(*lane, 0, 63);
  lane->set_sampler_offset(datcor::Sampler::mon, -offset);
  lowered = run_scan(*lane, 0, 63);
  c.expect(plain.done && raised.done && lowered.done, "scan did not finish");
  c.expect(plain.open_low > 4 && plain.open_high < 59, "open region too close to the ends of the range");
  const int shifts[4] = {raised.open_low - plain.open_low, raised.open_high - plain.open_high,
                         lowered.open_low - plain.open_low, lowered.open_high - plain.open_high};
  const int expected[4] = {-4, -4, 4, 4};
  for (int i = 0; i < 4; ++i)
    c.expect(std::abs(shifts[i] - expected[i]) <= 1,
             format("an edge moved %g codes, expected %g", shifts[i], expected[i]));
  c.note(format("open %g to %g", plain.open_low, plain.open_high));
  c.note(format("with +4 steps %g to %g, with -4 steps %g to %g", raised.open_low, raised.open_high,
                lowered.open_low, lowered.open_high));
}

// Counting monitor ones: all ones below the signal, none above it, about
// half at the eye centre, and the open region at the top of the range.
void margin_count_ones(Case& c, const datcor::Params& params) {
  auto lane = locked_lane(c, params, scale_in_band(params, 10, 0.5));
  if (!lane) return;
  const ScanResult scan = run_scan(*lane, 0, 63, true);
  c.expect(scan.done, "scan did not finish");
  const int bottom = scan.count_at(0);
  const int middle = scan.count_at(31);
  const int top = scan.count_at(63);
  c.expect(bottom == 255, format("count %g at code 0, expected 255 (saturated)", bottom));
  c.expect(top == 0, format("count %g at code 63, expected 0", top));
  c.expect(middle > 96 && middle < 160, format("count %g at code 31, expected about 128", middle));
  c.expect(scan.open_high == 63 && scan.open_low > 31, format("open %g to %g, expected the top of the range",
                                                               scan.open_low, scan.open_high));
  c.note(format("counts %g, %g, %g at codes 0, 31, 63", bottom, middle, top));
}

// rx_word sampled on reference edges, which run at the word rate once
// locked. Pairs of successive distinct words are checked against the PRBS7
// recurrence, with the first bits of each word predicted from the word
// before.
int prbs7_pairs(Simulation& lane, int samples, int& pairs) {
  std::vector<std::uint16_t> words;
  std::uint16_t last = 0;
  lane.run_until([&](const Simulation& s) {
    const std::uint16_t word = s.outputs().rx_word;
    if (words.empty() || word != last) words.push_back(word);
    last = word;
    return static_cast<int>(words.size()) >= samples;
  }, static_cast<std::uint64_t>(samples * 40));
  int good = 0;
  pairs = 0;
  for (std::size_t i = 1; i < words.size(); ++i) {
    std::vector<int> bits;
    for (int b = 0; b < 16; ++b) bits.push_back((words[i - 1] >> b) & 1);
    for (int b = 0; b < 16; ++b) bits.push_back((words[i] >> b) & 1);
    bool holds = true;
    for (int n = 16; n < 32; ++n) holds = holds && bits[n] == (bits[n - 7] ^ bits[n - 6]);
    good += holds;
    ++pairs;
  }
  return good;
}

void generator_on_rx_word(Case& c, const datcor::Params& params) {
  auto lane = locked_lane(c, params, scale_in_band(params, 10, 0.5));
  if (!lane) return;
  lane->set_pattern(SourceMode::payload);
  lane->run_for(2e-6);
  int pairs = 0;
  const int payload_good = prbs7_pairs(*lane, 200, pairs);
  const int payload_pairs = pairs;
  lane->write_register(address::control, 0x8);
  lane->run_for(1e-6);
  const int pattern_good = prbs7_pairs(*lane, 200, pairs);
  c.expect(lane->outputs().lock, "lock lost");
  c.expect(payload_pairs >= 150 && payload_good < payload_pairs / 10,
           format("%g of %g payload word pairs look like PRBS7", payload_good, payload_pairs));
  c.expect(pairs >= 150 && pattern_good >= pairs - 4,
           format("only %g of %g generator word pairs follow PRBS7", pattern_good, pairs));
  c.note(format("PRBS7 pairs %g of %g on payload, %g of %g with the generator", payload_good, payload_pairs,
                pattern_good, pairs));
}


// ============================================================================
// Rules of the sequencer
// ============================================================================
constexpr int fine_step_address = 0x3;
constexpr int recentre_address  = 0x4;
constexpr int votes_address     = 0xF;
constexpr double window_s       = 64 / 93.75e6;
constexpr double phase_limit_s  = 20e-6;

// Copy of the parameters with fine's span about the hold code scaled. The
// copy must outlive every lane made from it.
datcor::Params with_fine_span(const datcor::Params& params, double factor) {
  datcor::Params scaled = params;
  for (auto& row : scaled.freq_hz) {
    const double hold = datcor::interpolate_bend(params.fines, row, datcor::fine_hold_code);
    for (auto& value : row) value = hold + factor * (value - hold);
  }
  return scaled;
}

// Fraction of the target by which fine's span in the band misses it,
// negative when the target lies inside the span.
double fine_shortfall(const datcor::RingTable& table, double scale, int in_band) {
  const double low = table.lookup(in_band, 0, 32) * scale / target_hz - 1;
  const double high = table.lookup(in_band, 255, 32) * scale / target_hz - 1;
  return std::max(low, -high);
}

// Band that a band search finds with fine held at the given code, with the
// ring read high or low by the given fraction (one count of the 128-cycle
// window is 1/128).
int band_found(const datcor::RingTable& table, double scale, int fine, double misread) {
  int found = 0;
  for (int bit = 4; bit >= 0; --bit) {
    const int trial = found | (1 << bit);
    if (table.lookup(trial, fine, 32) * scale * (1 + misread) < target_hz) found = trial;
  }
  return found;
}

// Shortfall of fine in the band found, the worst over a misread of one
// count either way.
double search_shortfall(const datcor::RingTable& table, double scale, int fine) {
  double worst = -1.0;
  for (double misread : {-1.0 / 128, 0.0, 1.0 / 128})
    worst = std::max(worst, fine_shortfall(table, scale, band_found(table, scale, fine, misread)));
  return worst;
}

// Table scale that puts the target at the given fraction of the way from
// band to band + 1, at the given fine code.
double scale_at_fine(const datcor::Params& params, int in_band, double fraction, int fine) {
  const datcor::RingTable table(params);
  const double low = table.frequency(in_band, fine);
  const double high = table.frequency(in_band + 1, fine);
  return target_hz / (low + fraction * (high - low));
}

bool run_to_phase(Simulation& lane, double limit_s) {
  lane.run_until([](const Simulation& s) { return s.outputs().pd_en || s.outputs().timeout; },
                 static_cast<std::uint64_t>(std::ceil(limit_s / lane.ui_sent())));
  return lane.outputs().pd_en && !lane.outputs().timeout;
}

// Polls STATUS every step while the state stays the one given.
int run_while_state(Simulation& lane, int state, double limit_s, double step_s = 0.05e-6) {
  int now = datcor::read_state(lane);
  for (double waited = 0; now == state && waited < limit_s; waited += step_s) {
    lane.run_for(step_s);
    now = datcor::read_state(lane);
  }
  return now;
}

// Far end moved to the ring's rate at its present codes, so that sparse
// transitions are not spent on a frequency error.
void match_far_end(Simulation& lane) { lane.set_ppm(code_error(lane) * 1e6); }

// ----------------------------------------------------------------------------
// Phase state
// ----------------------------------------------------------------------------
// Runs from the start give one vote each. Below about 9 votes a window the
// phase state cannot collect 256 in its 20 us and must time out there.
// Above it the state must pass, and check then fails on the runs.
void phase_votes(Case& c, const datcor::Params& params, int run_length, bool enough) {
  auto lane = lane_at(params, scale_in_band(params, 10, 0.5));
  lane->set_runs(run_length);
  const bool reached = run_to_phase(*lane, lock_limit_s);
  c.expect(reached, "phase state not reached");
  if (!reached) return;
  match_far_end(*lane);

  // votes of the model's detector over the phase state's 20 us
  const double entered = lane->time();
  const std::uint64_t votes_before = lane->votes_up() + lane->votes_dn();
  std::uint64_t votes = 0;
  bool ever_locked = false;
  lane->run_until([&](const Simulation& s) {
    ever_locked = ever_locked || s.outputs().lock;
    if (s.time() - entered < phase_limit_s) votes = s.votes_up() + s.votes_dn() - votes_before;
    return s.outputs().timeout;
  }, static_cast<std::uint64_t>((phase_limit_s + 15e-6) / lane->ui_sent()));
  const int state = datcor::read_state(*lane);
  const int expected = enough ? check : phase;
  c.expect(lane->outputs().timeout && !ever_locked, "locked, or no time-out");
  c.expect(state == expected, format("time-out in state %g, expected %g", state, expected));
  c.note(format("runs of %g bits, %g votes in 20 us, about %.0f after the dropped first window", run_length,
                static_cast<double>(votes), votes * (1 - window_s / phase_limit_s)));
  c.note(format("time-out %.1f us after phase entry", (lane->time() - entered) * 1e6));
}

// Far end beyond the lock range: the votes never balance, so the phase
// state must end in its time-out.
void beyond_lock_range(Case& c, const datcor::Params& params, double ppm) {
  auto lane = lane_at(params, scale_in_band(params, 10, 0.5), ppm);
  const bool reached = run_to_phase(*lane, lock_limit_s);
  c.expect(reached, "phase state not reached");
  if (!reached) return;
  const bool ever_locked = run_to_timeout(*lane, phase_limit_s + 15e-6);
  const int state = datcor::read_state(*lane);
  c.expect(lane->outputs().timeout && !ever_locked, "locked, or no time-out");
  c.expect(state == phase, format("time-out in state %g, expected phase", state));
  c.note(format("far end %+g ppm, time-out at %.1f us in state %g", ppm, since_release_us(*lane), state));
}

// The first window of the phase state is dropped, so the state lasts at
// least two windows even when the first one would pass.
void first_window_dropped(Case& c, const datcor::Params& params) {
  auto lane = lane_at(params, scale_in_band(params, 10, 0.5));
  const bool reached = run_to_phase(*lane, lock_limit_s);
  c.expect(reached, "phase state not reached");
  if (!reached) return;
  const double entered = lane->time();
  const int next = run_while_state(*lane, phase, 5e-6, 0.02e-6);
  const double windows = (lane->time() - entered) / window_s;
  c.expect(next == check || next == locked, format("phase left to state %g, expected check", next));
  c.expect(windows > 1.9, format("phase left after %.2f windows, expected at least two", windows));
  c.note(format("phase left after %.2f windows", windows));
}

// ----------------------------------------------------------------------------
// Frequency state
// ----------------------------------------------------------------------------
// At the end of the frequency state the codes must lie within one count
// of 1024, plus one count of gating, at every target position tried.
void frequency_one_count(Case& c, const datcor::Params& params) {
  double worst = 0;
  int lanes = 0;
  for (double fraction : {0.1, 0.3, 0.5, 0.7, 0.9}) {
    auto lane = lane_at(params, scale_in_band(params, 12, fraction));
    if (!run_to_phase(*lane, lock_limit_s)) {
      c.expect(false, format("phase state not reached at %g of the gap", fraction));
      continue;
    }
    ++lanes;
    const double counts = code_error(*lane) * 1024;
    worst = std::max(worst, std::fabs(counts));
    c.expect(std::fabs(counts) < 2, format("codes %+.2f counts off at %g of the gap", counts, fraction));
  }
  c.note(format("%g lanes, worst %.2f counts of 1024", lanes, worst));
}

// Fine's step is made about 1.3 counts of 1024, so a count error of two lies
// under three fine steps from the answer, and the full trim of three codes
// only swaps its sign. The halving after a reversal must end the search.
void frequency_halving(Case& c, const datcor::Params& coarse, double fraction) {
  auto lane = lane_at(coarse, scale_in_band(coarse, 12, fraction));
  const bool locked = lock_within(*lane, lock_limit_s);
  c.expect(locked, "no lock within 100 us");
  c.expect(!lane->outputs().timeout, "time-out");
  c.note(format("lock %.1f us, fine %g, codes %+.2f counts", since_release_us(*lane), lane->outputs().fine,
                code_error(*lane) * 1024));
}

// FINE_STEP is written at 10 (0.16 codes a count), so a trim of two or
// three counts rounds to no code, and only the least step of one code can
// move fine to the answer.
void frequency_least_step(Case& c, const datcor::Params& params) {
  auto lane = lane_at(params, scale_in_band(params, 12, 0.3));
  lane->run_for(0.3e-6);
  lane->write_register(fine_step_address, 10);
  const bool locked = lock_within(*lane, lock_limit_s);
  c.expect(locked, "no lock within 100 us");
  c.expect(!lane->outputs().timeout, "time-out");
  c.note(format("lock %.1f us, fine %g, codes %+.2f counts", since_release_us(*lane), lane->outputs().fine,
                code_error(*lane) * 1024));
}

// ----------------------------------------------------------------------------
// Locked state
// ----------------------------------------------------------------------------
struct Recentre {
  double time;
  int fine_step;
  int integ_before;
  int integ_after;
};

// The ring slows faster than re-centring can follow, so integ stays high
// and fine steps as often as the hold-off allows. integ is read 0.3 us after
// each step, once the step has crossed into the word domain.
std::vector<Recentre> fast_drift(Case& c, const datcor::Params& params, int& fine_moved) {
  const double scale = scale_in_band(params, 10, 0.5);
  std::vector<Recentre> steps;
  fine_moved = 0;
  auto lane = locked_lane(c, params, scale);
  if (!lane) return steps;
  const int fine_start = lane->outputs().fine;
  int fine_last = fine_start;
  int integ_last = lane->outputs().integ;
  lane->ramp_table_scale(scale * 0.992, 16e-6);
  lane->run_until([&](const Simulation& s) {
    const auto& out = s.outputs();
    for (auto& step : steps)
      if (step.integ_after < 0 && s.time() >= step.time + 0.3e-6) step.integ_after = out.integ;
    if (out.fine != fine_last) steps.push_back({s.time(), out.fine - fine_last, integ_last, -1});
    fine_last = out.fine;
    integ_last = out.integ;
    return !out.lock;
  }, static_cast<std::uint64_t>(26e-6 / lane->ui_sent()));
  c.expect(lane->outputs().lock, "lock lost during the drift");
  c.expect(steps.size() >= 4, format("only %g re-centring steps", steps.size()));
  fine_moved = lane->outputs().fine - fine_start;
  return steps;
}

void recentre_direction(Case& c, const datcor::Params& params) {
  int fine_moved = 0;
  const auto steps = fast_drift(c, params, fine_moved);
  int wrong_fine = 0;
  int wrong_integ = 0;
  for (const auto& step : steps) {
    wrong_fine += step.fine_step != 1;
    wrong_integ += step.integ_after < 0 || step.integ_after > step.integ_before - 2;
  }
  c.expect(wrong_fine == 0, format("%g of %g fine steps not one code up", wrong_fine, steps.size()));
  c.expect(wrong_integ == 0, format("integ not moved back after %g of %g steps", wrong_integ, steps.size()));
  c.note(format("%g steps, fine moved %+g", steps.size(), fine_moved));
}

void recentre_holdoff(Case& c, const datcor::Params& params) {
  int fine_moved = 0;
  const auto steps = fast_drift(c, params, fine_moved);
  double closest = 1e9;
  for (std::size_t i = 1; i < steps.size(); ++i) closest = std::min(closest, steps[i].time - steps[i - 1].time);
  const double windows = closest / window_s;
  c.expect(steps.size() >= 2 && windows > 2.5, format("fine steps %.2f windows apart, expected three", windows));
  c.note(format("%g steps, closest %.2f windows apart", steps.size(), windows));
}

// With FINE_HOLD near the top and the target midway between bands at that
// code, fine locks near 255. A ramp then takes fine to 255 and integ to its
// rail, where the proportional path still tracks, so locked must be left on
// the railed integ alone.
void railed_exit(Case& c, const datcor::Params& params) {
  constexpr int hold = 230;
  const double scale = scale_at_fine(params, 10, 0.5, hold);
  auto lane = lane_at(params, scale);
  lane->run_for(0.3e-6);
  lane->write_register(address::fine_hold, hold);
  const bool locked = lock_within(*lane, lock_limit_s);
  c.expect(locked, "no first lock");
  if (!locked) return;
  lane->run_for(5e-6);
  const int fine_locked = lane->outputs().fine;
  const int locked_band = lane->outputs().band;

  // ring 0.25% short of the target at fine 255 and integ 63
  const double drift_start = lane->time();
  lane->ramp_table_scale(target_hz * 0.9975 / lane->ring_table().lookup(locked_band, 255, 63), 100e-6);
  int integ_high = 0;
  int fine_high = 0;
  const bool left = lane->run_until([&](const Simulation& s) {
    integ_high = std::max(integ_high, s.outputs().integ);
    if (s.outputs().lock) fine_high = std::max(fine_high, s.outputs().fine);
    return !s.outputs().lock;
  }, static_cast<std::uint64_t>(160e-6 / lane->ui_sent()));
  c.expect(left, "still locked 160 us into the drift");
  c.expect(integ_high == 63, format("integ reached %g only", integ_high));
  c.expect(!lane->outputs().timeout, "time-out");
  c.note(format("band %g, fine %g at lock and %g at most, lock left %.1f us into the drift", locked_band,
                fine_locked, fine_high, (lane->time() - drift_start) * 1e6));
}

// Runs after lock: below 64 transitions a window the link counts as lost,
// above it lock must be kept.
void loss_votes_locked(Case& c, const datcor::Params& params, int run_length, bool lost) {
  auto lane = locked_lane(c, params, scale_in_band(params, 10, 0.5));
  if (!lane) return;
  lane->set_runs(run_length);
  const bool left = !hold_lock(*lane, 20e-6);
  const int read = lane->read_register(address::status);
  if (lost) {
    c.expect(left, "still locked 20 us into the runs");
    c.expect((read & status::state) == wait && (read & status::loss) != 0,
             format("state %g without loss of signal, expected wait", read & status::state));
  } else {
    c.expect(!left, "lock lost on the runs");
    c.expect((read & status::loss) == 0, "loss of signal shown");
  }
  c.note(format("runs of %g bits, %.1f votes a window", run_length, 1024.0 / run_length));
}

// In wait, runs below 64 transitions a window must not start a
// re-acquisition, and runs above it must.
void loss_votes_wait(Case& c, const datcor::Params& params, int run_length, bool leaves) {
  auto lane = locked_lane(c, params, scale_in_band(params, 10, 0.5));
  if (!lane) return;
  lane->set_pattern(SourceMode::silent);
  lane->run_for(5e-6);
  c.expect(datcor::read_state(*lane) == wait, "not in wait after 5 us of silence");
  lane->set_runs(run_length);
  const int next = run_while_state(*lane, wait, 15e-6, 0.1e-6);
  if (leaves)
    c.expect(next != wait, "still in wait 15 us into the runs");
  else
    c.expect(next == wait, format("wait left for state %g", next));
  c.note(format("runs of %g bits, %.1f votes a window", run_length, 1024.0 / run_length));
}

// The window in progress when the loss is declared began before it, so wait
// drops it. With transitions back at once, wait must last two windows.
void wait_first_window(Case& c, const datcor::Params& params) {
  auto lane = locked_lane(c, params, scale_in_band(params, 10, 0.5));
  if (!lane) return;
  lane->set_pattern(SourceMode::silent);
  lane->run_until([](const Simulation& s) { return !s.outputs().lock; }, static_cast<std::uint64_t>(10e-6 / lane->ui_sent()));
  c.expect(!lane->outputs().lock, "still locked 10 us into the silence");
  const double entered = lane->time();
  lane->set_pattern(SourceMode::prbs);
  const int next = run_while_state(*lane, wait, 5e-6, 0.02e-6);
  const double windows = (lane->time() - entered) / window_s;
  c.expect(next == band, format("wait left for state %g, expected band", next));
  c.expect(windows > 1.5, format("wait left after %.2f windows, expected at least two", windows));
  c.note(format("wait left after %.2f windows", windows));
}

// ----------------------------------------------------------------------------
// Re-acquisition
// ----------------------------------------------------------------------------
// On a table whose fine spans 2.4 band steps (0.02% a code, RECENTRE 1),
// fine locks high and drifts at least 30 codes. The ring then steps, through
// locked or while the far end is silent in wait, to where the hold code
// answers the band search and the drifted code cannot. The re-acquisition
// must enter band with band 16 and fine at its hold code, and lock.
void relock_fine_hold(Case& c, const datcor::Params& params, bool through_wait) {
  const datcor::Params narrow = with_fine_span(params, 0.29);
  const datcor::RingTable table(narrow);
  const double scale = scale_in_band(narrow, 10, 0.85);
  auto lane = lane_at(narrow, scale);
  lane->run_for(0.3e-6);
  lane->write_register(recentre_address, 1);
  const bool locked = lock_within(*lane, lock_limit_s);
  c.expect(locked, "no first lock");
  if (!locked) return;
  lane->run_for(5e-6);
  const int fine_locked = lane->outputs().fine;
  lane->ramp_table_scale(scale * 0.992, 100e-6);
  c.expect(hold_lock(*lane, 110e-6), "lock lost during the drift");
  const int fine_drifted = lane->outputs().fine;
  c.expect(fine_drifted - fine_locked >= 30, format("fine drifted %g codes only", fine_drifted - fine_locked));

  // target placed 0.3% beyond fine's reach above the drifted code
  const double drifted_scale = lane->table_scale();
  double step = 0;
  for (int trial = 0; trial < 31 && step == 0; ++trial) {
    const double reach = table.lookup(trial, 255, 32) / table.lookup(trial, fine_drifted, 32);
    const double next = target_hz / (table.lookup(trial, fine_drifted, 32) * (reach + 0.003));
    const double ratio = next / drifted_scale;
    if (std::fabs(ratio - 1) > 0.015 && std::fabs(ratio - 1) < 0.05 &&
        search_shortfall(table, next, datcor::fine_hold_code) < -1e-3 &&
        fine_shortfall(table, next, band_found(table, next, fine_drifted, 0.0)) > 1e-3)
      step = ratio;
  }
  c.expect(step != 0, "no step puts the target out of the drifted code's reach");
  if (step == 0) return;

  if (through_wait) {
    lane->set_pattern(SourceMode::silent);
    lane->run_for(5e-6);
    c.expect(datcor::read_state(*lane) == wait, "not in wait after 5 us of silence");
    lane->set_table_scale(drifted_scale * step);
    lane->run_for(2e-6);
    lane->set_pattern(SourceMode::prbs);
    run_while_state(*lane, wait, 10e-6, 0.02e-6);
  } else {
    lane->set_table_scale(drifted_scale * step);
    lane->run_until([](const Simulation& s) { return !s.outputs().lock; },
                    static_cast<std::uint64_t>(20e-6 / lane->ui_sent()));
    c.expect(!lane->outputs().lock, "lock not lost on the step");
  }
  const int fine_read = lane->read_register(address::fine);
  const int band_read = lane->read_register(address::band);
  const int state = datcor::read_state(*lane);
  c.expect(state == band, format("state %g, expected band", state));
  c.expect(fine_read == datcor::fine_hold_code, format("fine read %g in band, expected the hold code", fine_read));
  c.expect(band_read == 16, format("band read %g on entry, expected 16", band_read));
  const double entered = lane->time();
  const bool again = lock_within(*lane, lock_limit_s);
  c.expect(again, "no lock again");
  c.expect(!lane->outputs().timeout, "time-out");
  c.note(format("fine %g, drifted to %g, ring stepped by %g, lock again after %.1f us", fine_locked, fine_drifted,
                step, (lane->time() - entered) * 1e6));
}

// The word domain stays cleared through band and frequency. VOTES must read
// 0 there on first training, and integ 32 on a re-acquisition from an integ
// far from mid-scale.
void word_domain_cleared(Case& c, const datcor::Params& params) {
  auto lane = lane_at(params, scale_in_band(params, 10, 0.5), 1950);
  int votes_read = 0;
  int integ_moved = 0;
  int samples = 0;
  auto watch = [&](Simulation& s) {
    for (int poll = 0; poll < 800 && !s.outputs().pd_en && !s.outputs().timeout; ++poll) {
      s.run_for(0.1e-6);
      if (s.outputs().pd_en || s.outputs().timeout) break;
      votes_read = std::max(votes_read, s.read_register(votes_address));
      integ_moved += s.outputs().integ != 32;
      ++samples;
    }
  };
  watch(*lane);
  const bool locked = lock_within(*lane, lock_limit_s);
  c.expect(locked, "no first lock");
  if (!locked) return;
  lane->run_for(20e-6);
  const int integ_locked = lane->outputs().integ;
  lane->set_pattern(SourceMode::silent);
  lane->run_for(5e-6);
  lane->set_pattern(SourceMode::prbs);
  run_while_state(*lane, wait, 10e-6, 0.02e-6);
  const int first_samples = samples;
  const int votes_first = votes_read;
  watch(*lane);
  c.expect(std::abs(integ_locked - 32) >= 4, format("integ %g at lock, too near mid-scale", integ_locked));
  c.expect(votes_first == 0, format("VOTES read %g in band or frequency", votes_first));
  c.expect(samples > first_samples + 100, "too few samples of the re-acquisition");
  c.expect(integ_moved == 0, format("integ away from 32 in %g samples of band and frequency", integ_moved));
  c.note(format("integ %g at lock, %g samples", integ_locked, samples));
}

// Payload through phase keeps the checker unclean. The far end then goes
// silent in check, where the run rule alone stops the lock.
void checker_runs(Case& c, const datcor::Params& params) {
  auto lane = lane_at(params, scale_in_band(params, 10, 0.5));
  lane->set_pattern(SourceMode::payload);
  const bool reached = run_to_phase(*lane, lock_limit_s);
  c.expect(reached, "phase state not reached");
  if (!reached) return;
  const int next = run_while_state(*lane, phase, phase_limit_s, 0.05e-6);
  c.expect(next == check, format("phase left for state %g, expected check", next));
  lane->set_pattern(SourceMode::silent);
  const bool ever_locked = run_to_timeout(*lane, 15e-6);
  const int state = datcor::read_state(*lane);
  c.expect(lane->outputs().timeout && !ever_locked, "locked, or no time-out");
  c.expect(state == check, format("time-out in state %g, expected check", state));
  c.note(format("time-out at %.1f us", since_release_us(*lane)));
}

}  // namespace

// ============================================================================
// Main
// ============================================================================
int main(int argc, char** argv) {
  try {
    const datcor::Args args(argc, argv, {"params", "only"});
    const datcor::Params params = datcor::load_params(args.text("params"));
    const std::string only = args.has("only") ? args.text("only") : "";
    if (!datcor::verilated_logic_built()) throw std::runtime_error("the model was built without datcor_logic");

    // fine step of about 1.3 counts of 1024 for the halving case
    const datcor::Params coarse = with_fine_span(params, 1.85);

    int flagged = 0;
    std::vector<std::pair<std::string, std::function<void(Case&)>>> cases{
        {"lock_band_02", [&](Case& c) { lock_in_band(c, params, 2, 0.5); }},
        {"lock_band_09", [&](Case& c) { lock_in_band(c, params, 9, 0.5); }},
        {"lock_band_16", [&](Case& c) { lock_in_band(c, params, 16, 0.5); }},
        {"lock_band_23", [&](Case& c) { lock_in_band(c, params, 23, 0.5); }},
        {"lock_band_29", [&](Case& c) { lock_in_band(c, params, 29, 0.5); }},
        {"lock_gap_top_quarter", [&](Case& c) { lock_in_band(c, params, 15, 0.875); }},
        {"pd_en_in_search", [&](Case& c) { detector_enable(c, params); }},
        {"residual_edge_fast", [&](Case& c) { residual_at_edge(c, params, +1950); }},
        {"residual_edge_slow", [&](Case& c) { residual_at_edge(c, params, -1950); }},
        {"payload_after_lock", [&](Case& c) { payload_after_lock(c, params); }},
        {"single_bit_error", [&](Case& c) { single_error(c, params); }},
        {"slow_ramp", [&](Case& c) { slow_ramp(c, params); }},
        {"reference_above_bands", [&](Case& c) { outside_bands(c, params, 0.5, 31, 255, flagged); }},
        {"reference_below_bands", [&](Case& c) { outside_bands(c, params, 1.45, 0, 0, flagged); }},
        {"restart_after_timeout", [&](Case& c) { restart_after_timeout(c, params); }},
        {"silent_link", [&](Case& c) { silent_link(c, params); }},
        {"prbs31_check", [&](Case& c) { prbs31_check(c, params); }},
        {"prbs_order_mismatch", [&](Case& c) { prbs_order_mismatch(c, params); }},
        {"relock_on_payload", [&](Case& c) { relock_on_payload(c, params); }},
        {"relock_after_drift", [&](Case& c) { relock_after_drift(c, params); }},
        {"silent_after_lock", [&](Case& c) { silent_after_lock(c, params); }},
        {"second_pause_in_phase", [&](Case& c) { second_pause_in_phase(c, params); }},
        {"second_pause_from_frequency", [&](Case& c) { second_pause_from_frequency(c, params); }},
        {"pauses_in_a_row", [&](Case& c) { pauses_in_a_row(c, params); }},
        {"bands_lost_after_lock", [&](Case& c) { bands_lost_after_lock(c, params); }},
        {"far_end_off_after_lock", [&](Case& c) { far_end_off_after_lock(c, params); }},
        {"band_entry_on_window_end", [&](Case& c) { band_entry_on_window_end(c, params); }},
        {"lock_unstable_far_end", [&](Case& c) { lock_unstable_far_end(c, params, 6000); }},
        {"lock_unstable_5500ppm", [&](Case& c) { lock_unstable_far_end(c, params, 5500); }},
        {"errors_read_while_counting", [&](Case& c) { errors_while_counting(c, params); }},
        {"margin_read_while_counting", [&](Case& c) { margin_while_counting(c, params); }},
        {"margin_sampler_offset", [&](Case& c) { margin_offset(c, params); }},
        {"margin_count_ones", [&](Case& c) { margin_count_ones(c, params); }},
        {"generator_on_rx_word", [&](Case& c) { generator_on_rx_word(c, params); }},
        {"phase_votes_below", [&](Case& c) { phase_votes(c, params, 115, false); }},
        {"phase_votes_above", [&](Case& c) { phase_votes(c, params, 90, true); }},
        {"phase_beyond_lock_range", [&](Case& c) { beyond_lock_range(c, params, 20000); }},
        {"phase_first_window", [&](Case& c) { first_window_dropped(c, params); }},
        {"frequency_one_count", [&](Case& c) { frequency_one_count(c, params); }},
        {"frequency_halving", [&](Case& c) { frequency_halving(c, coarse, 0.5); }},
        {"frequency_least_step", [&](Case& c) { frequency_least_step(c, params); }},
        {"recentre_direction", [&](Case& c) { recentre_direction(c, params); }},
        {"recentre_holdoff", [&](Case& c) { recentre_holdoff(c, params); }},
        {"railed_exit", [&](Case& c) { railed_exit(c, params); }},
        {"loss_votes_below", [&](Case& c) { loss_votes_locked(c, params, 17, true); }},
        {"loss_votes_above", [&](Case& c) { loss_votes_locked(c, params, 15, false); }},
        {"wait_votes_below", [&](Case& c) { loss_votes_wait(c, params, 17, false); }},
        {"wait_votes_above", [&](Case& c) { loss_votes_wait(c, params, 15, true); }},
        {"wait_first_window", [&](Case& c) { wait_first_window(c, params); }},
        {"relock_fine_hold", [&](Case& c) { relock_fine_hold(c, params, false); }},
        {"wait_fine_hold", [&](Case& c) { relock_fine_hold(c, params, true); }},
        {"word_domain_cleared", [&](Case& c) { word_domain_cleared(c, params); }},
        {"checker_run_length", [&](Case& c) { checker_runs(c, params); }},
    };

    // Known misses still run and print, and are counted apart.
    const std::set<std::string> listed_misses{};

    int run = 0;
    int failed = 0;
    int missed = 0;
    for (auto& [name, body] : cases) {
      if (!only.empty() && name != only) continue;
      Case c(name);
      try {
        body(c);
      } catch (const std::exception& error) {
        c.error(error.what());
      }
      ++run;
      const bool listed = listed_misses.count(name) > 0;
      failed += !c.passed() && !listed;
      missed += !c.passed() && listed;
      std::cout << c.report() << (listed && !c.passed() ? "  (listed miss)" : "") << std::endl;
    }
    if (run == 0) throw std::runtime_error("no case named " + only);

    datcor::print_figure("failures", failed);
    datcor::print_figure("cases", run);
    datcor::print_figure("timeout_flagged", flagged == 2 ? 1 : 0);
    datcor::print_figure("listed_misses", missed);
    return 0;
  } catch (const std::exception& error) {
    std::cerr << "logic_bench: " << error.what() << '\n';
    return 2;
  }
}
