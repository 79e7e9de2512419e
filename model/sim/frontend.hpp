// ============================================================================
// frontend.hpp  preamp, hysteresis, linear stage and summer
// ============================================================================
#pragma once

#include <cstddef>
#include <deque>
#include <functional>
#include <vector>

#include "params.hpp"

namespace datcor {

// A response r(tau) held at tau = (j + s / substeps) dt for j below taps and
// s from 0 to substeps, so a value at any offset is a blend of two rows.
class ResponseTable {
 public:
  ResponseTable() = default;
  ResponseTable(const std::function<double(double)>& response, double dt, std::size_t taps, int substeps,
                double final_value);

  const double* row(int s) const { return &values_[static_cast<std::size_t>(s) * taps_]; }
  // Drops trailing taps below tolerance in every row.
  void trim(double tolerance);
  void reverse();
  std::size_t taps() const { return taps_; }
  int substeps() const { return substeps_; }
  double final_value() const { return final_; }

 private:
  std::vector<double> values_;
  std::size_t taps_ = 0;
  int substeps_ = 1;
  double final_ = 0.0;
};

// Step response of a stage followed by a second stage, both linear, on a
// grid of dt; values beyond the end equal the last one.
std::vector<double> cascade_step(const SampledWave& first, const SampledWave& second, double dt);

class FrontEnd {
 public:
  FrontEnd(const Params& params, int steps_per_ui);

  double dt() const { return dt_; }
  // Time of the newest grid point (t_k = k dt, starting at k = 0).
  double grid_time() const { return (next_index_ - 1) * dt_; }
  double next_grid_time() const { return next_index_ * dt_; }

  // A driver transition of the given sign (+1 for 0 to 1). Its time must
  // lie after the newest grid point and at or before the next one.
  void add_transition(double time, int sign);
  void step();

  // Summer output at t, which must lie before the newest grid point and not
  // far behind it.
  double summer(double t) const;

  double preamp_output() const { return preamp_; }
  double preamp_linear() const { return preamp_linear_; }
  bool hysteresis_high() const { return hysteresis_high_; }
  std::size_t flips() const { return flip_count_; }
  std::size_t preamp_taps() const { return preamp_table_.taps(); }
  std::size_t linear_taps() const { return linear_table_.taps(); }
  std::size_t hysteresis_points() const { return hysteresis_response_.size(); }
  double last_flip_time() const { return last_flip_; }

 private:
  const Params& params_;
  double dt_;
  long next_index_ = 0;

  // preamp, linear part spread ahead of time
  ResponseTable preamp_table_;
  std::vector<double> future_;
  std::size_t future_head_ = 0;
  double preamp_settled_ = 0.0;
  double preamp_linear_ = 0.0;
  double preamp_ = 0.0;

  // preamp history for the linear stage
  ResponseTable linear_table_;   // rows reversed in j
  std::vector<double> delta_;    // p_k - p_(k-1), oldest first
  std::vector<double> level_;    // p_k
  std::size_t history_head_ = 0; // slot of the newest point

  // hysteresis flips through the summer
  std::vector<double> hysteresis_response_;  // on dt / substeps
  double hysteresis_window_ = 0.0;
  bool hysteresis_high_ = false;
  std::deque<std::pair<double, int>> recent_flips_;
  double hysteresis_settled_ = 0.0;
  std::size_t flip_count_ = 0;
  double last_flip_ = 0.0;
};

}  // namespace datcor
