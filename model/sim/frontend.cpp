// ============================================================================
// frontend.cpp  preamp, hysteresis, linear stage and summer
// ============================================================================
#include "frontend.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace datcor {

namespace {

constexpr int substeps = 8;
constexpr std::size_t history_margin = 64;

// tanh by cubic Hermite segments of 1/256, within 1e-11 of the library's
// and several times faster, which matters at every grid step.
class FastTanh {
 public:
  FastTanh() {
    for (int i = 0; i < points; ++i) {
      value_[i] = std::tanh(-span + i * step);
      slope_[i] = (1 - value_[i] * value_[i]) * step;
    }
  }

  double operator()(double x) const {
    if (x <= -span) return -1.0;
    if (x >= span - step) return x >= span ? 1.0 : std::tanh(x);
    const double position = (x + span) / step;
    const int i = static_cast<int>(position);
    const double u = position - i;
    const double u2 = u * u;
    const double u3 = u2 * u;
    return (2 * u3 - 3 * u2 + 1) * value_[i] + (u3 - 2 * u2 + u) * slope_[i] + (-2 * u3 + 3 * u2) * value_[i + 1] +
           (u3 - u2) * slope_[i + 1];
  }

 private:
  static constexpr double span = 12.0;
  static constexpr double step = 1.0 / 256;
  static constexpr int points = static_cast<int>(2 * span * 256) + 1;
  double value_[points];
  double slope_[points];
};

const FastTanh fast_tanh;

}  // namespace

ResponseTable::ResponseTable(const std::function<double(double)>& response, double dt, std::size_t taps,
                             int substeps_count, double final_value)
    : taps_(taps), substeps_(substeps_count), final_(final_value) {
  values_.resize((substeps_ + 1) * taps_);
  for (int s = 0; s <= substeps_; ++s)
    for (std::size_t j = 0; j < taps_; ++j)
      values_[s * taps_ + j] = response((j + static_cast<double>(s) / substeps_) * dt);
}

void ResponseTable::trim(double tolerance) {
  std::size_t keep = 1;
  for (int s = 0; s <= substeps_; ++s)
    for (std::size_t j = 0; j < taps_; ++j)
      if (std::fabs(values_[s * taps_ + j]) > tolerance) keep = std::max(keep, j + 2);
  keep = std::min(keep, taps_);
  std::vector<double> trimmed((substeps_ + 1) * keep);
  for (int s = 0; s <= substeps_; ++s)
    std::copy(values_.begin() + s * taps_, values_.begin() + s * taps_ + keep, trimmed.begin() + s * keep);
  values_ = std::move(trimmed);
  taps_ = keep;
}

void ResponseTable::reverse() {
  for (int s = 0; s <= substeps_; ++s)
    std::reverse(values_.begin() + s * taps_, values_.begin() + (s + 1) * taps_);
}

std::vector<double> cascade_step(const SampledWave& first, const SampledWave& second, double dt) {
  const std::size_t first_points = static_cast<std::size_t>(std::ceil(first.duration() / dt)) + 1;
  const std::size_t second_points = static_cast<std::size_t>(std::ceil(second.duration() / dt)) + 1;
  const std::size_t points = first_points + second_points;

  std::vector<double> second_grid(points);
  for (std::size_t n = 0; n < points; ++n) second_grid[n] = second.at(n * dt);

  // each increment of the first output is a step into the second stage
  std::vector<double> result(points, 0.0);
  double previous = 0.0;
  for (std::size_t i = 0; i < first_points; ++i) {
    const double value = first.at(i * dt);
    const double increment = value - previous;
    previous = value;
    if (increment == 0.0) continue;
    for (std::size_t n = i; n < points; ++n) result[n] += increment * second_grid[n - i];
  }
  return result;
}

// ----------------------------------------------------------------------------
// Set-up
// ----------------------------------------------------------------------------
FrontEnd::FrontEnd(const Params& params, int steps_per_ui) : params_(params) {
  if (steps_per_ui < 4 || steps_per_ui > 256) throw std::runtime_error("steps per UI must lie in 4 to 256");
  dt_ = params.ui / steps_per_ui;
  const double fine = dt_ / substeps;

  // preamp: response less its final value, spread at each transition
  const SampledWave& plate = params.plate_to_preamp;
  const double plate_final = plate.final_value();
  const std::size_t preamp_taps = static_cast<std::size_t>(std::ceil(plate.duration() / dt_)) + 2;
  preamp_table_ = ResponseTable([&](double t) { return plate.at(t) - plate_final; }, dt_, preamp_taps, substeps,
                                plate_final);

  // The tail below 1e-5 of the peak is left out, which saves most of the time.
  double plate_peak = 0.0;
  for (double value : plate.values) plate_peak = std::max(plate_peak, std::fabs(value - plate_final));
  preamp_table_.trim(1e-5 * plate_peak);
  future_.assign(4 * preamp_table_.taps(), 0.0);

  // linear stage into the summer, averaged over one grid step because the
  // preamp output is taken as linear between grid points
  const std::vector<double> linear = cascade_step(params.linear_step, params.summer_step, fine);
  std::vector<double> integral(linear.size() + 1, 0.0);
  for (std::size_t n = 1; n < linear.size(); ++n) integral[n] = integral[n - 1] + 0.5 * fine * (linear[n - 1] + linear[n]);
  const double linear_final = linear.back();
  auto integral_at = [&](long n) {
    if (n <= 0) return 0.0;
    const long last = static_cast<long>(linear.size()) - 1;
    if (n <= last) return integral[n];
    return integral[last] + (n - last) * fine * linear_final;
  };
  // Held less its final value, so the settled tail can be left out and the
  // final value applies to the newest level instead.
  const std::size_t full_taps = linear.size() / substeps + 2;
  linear_table_ = ResponseTable(
      [&](double tau) {
        const long n = std::lround(tau / fine);
        return (integral_at(n) - integral_at(n - substeps)) / dt_ - linear_final;
      },
      dt_, full_taps, substeps, linear_final);
  double linear_peak = std::fabs(linear_final);
  for (double value : linear) linear_peak = std::max(linear_peak, std::fabs(value));
  linear_table_.trim(1e-5 * linear_peak);
  const std::size_t linear_taps = linear_table_.taps();

  // reversed rows so a dot product runs oldest first
  linear_table_.reverse();
  const std::size_t history = 4 * (linear_taps + history_margin);
  delta_.assign(history, 0.0);
  level_.assign(history, params.preamp_offset);
  history_head_ = linear_taps + history_margin - 1;

  // hysteresis flip through the summer, from its low level
  SampledWave flip = params.hys_step;
  for (double& value : flip.values) value -= params.hys_low;
  hysteresis_response_ = cascade_step(flip, params.summer_step, fine);
  hysteresis_window_ = hysteresis_response_.size() * fine;

  // at rest
  preamp_linear_ = 0.0;
  preamp_ = params.preamp_limit * std::tanh(0.0) + params.preamp_offset;
  hysteresis_high_ = preamp_ > params.hys_upper;
  if (hysteresis_high_) hysteresis_settled_ = hysteresis_response_.back();
}

// ----------------------------------------------------------------------------
// Time steps
// ----------------------------------------------------------------------------
void FrontEnd::add_transition(double time, int sign) {
  const double target = next_index_ * dt_;
  const double offset = (target - time) / dt_;
  if (offset < -1e-9 || offset > 1 + 1e-9) throw std::runtime_error("transition lies outside the next grid step");

  const double position = std::clamp(offset, 0.0, 1.0) * substeps;
  int s = static_cast<int>(position);
  if (s >= substeps) s = substeps - 1;
  const double weight = position - s;
  const double* lower = preamp_table_.row(s);
  const double* upper = preamp_table_.row(s + 1);
  double* out = &future_[future_head_];
  const double a = sign * (1 - weight);
  const double b = sign * weight;
  const std::size_t taps = preamp_table_.taps();
  for (std::size_t j = 0; j < taps; ++j) out[j] += a * lower[j] + b * upper[j];
  preamp_settled_ += sign * preamp_table_.final_value();
}

void FrontEnd::step() {
  const double time = next_index_ * dt_;

  // preamp
  preamp_linear_ = preamp_settled_ + future_[future_head_];
  future_[future_head_] = 0.0;
  ++future_head_;
  const std::size_t taps = preamp_table_.taps();
  if (future_head_ + taps > future_.size()) {
    std::copy(future_.begin() + future_head_, future_.end(), future_.begin());
    std::fill(future_.end() - future_head_, future_.end(), 0.0);
    future_head_ = 0;
  }
  const double previous = preamp_;
  preamp_ = params_.preamp_limit * fast_tanh(preamp_linear_ / params_.preamp_limit) + params_.preamp_offset;

  // history
  if (history_head_ + 1 >= delta_.size()) {
    const std::size_t keep = linear_table_.taps() + history_margin;
    std::copy(delta_.end() - keep, delta_.end(), delta_.begin());
    std::copy(level_.end() - keep, level_.end(), level_.begin());
    history_head_ = keep - 1;
  }
  ++history_head_;
  delta_[history_head_] = preamp_ - previous;
  level_[history_head_] = preamp_;

  // hysteresis
  int sign = 0;
  double threshold = 0.0;
  if (!hysteresis_high_ && preamp_ > params_.hys_upper) {
    sign = 1;
    threshold = params_.hys_upper;
  } else if (hysteresis_high_ && preamp_ < params_.hys_lower) {
    sign = -1;
    threshold = params_.hys_lower;
  }
  if (sign) {
    const double fraction = (threshold - previous) / (preamp_ - previous);
    last_flip_ = time - dt_ + std::clamp(fraction, 0.0, 1.0) * dt_;
    recent_flips_.emplace_back(last_flip_, sign);
    hysteresis_high_ = sign > 0;
    ++flip_count_;
  }
  while (!recent_flips_.empty() && recent_flips_.front().first < time - hysteresis_window_ - history_margin * dt_) {
    hysteresis_settled_ += recent_flips_.front().second * hysteresis_response_.back();
    recent_flips_.pop_front();
  }

  ++next_index_;
}

// ----------------------------------------------------------------------------
// Summer
// ----------------------------------------------------------------------------
double FrontEnd::summer(double t) const {
  const double newest = grid_time();
  if (!(t < newest) || t < newest - history_margin / 2 * dt_)
    throw std::runtime_error("summer asked outside the computed window");

  // linear stage, segments back from the one holding t
  const double position = t / dt_;
  const long m = static_cast<long>(std::floor(position));
  const double fraction = (position - m) * substeps;
  int s = static_cast<int>(fraction);
  if (s >= substeps) s = substeps - 1;
  const double weight = fraction - s;

  const std::size_t taps = linear_table_.taps();
  const long back = (next_index_ - 1) - (m + 1);
  const std::size_t end = history_head_ - back;
  const double* delta = &delta_[end + 1 - taps];
  const double* lower = linear_table_.row(s);
  const double* upper = linear_table_.row(s + 1);
  double sum_lower = 0.0;
  double sum_upper = 0.0;
  for (std::size_t j = 0; j < taps; ++j) {
    sum_lower += delta[j] * lower[j];
    sum_upper += delta[j] * upper[j];
  }
  const double linear = linear_table_.final_value() * level_[end] + (1 - weight) * sum_lower + weight * sum_upper;

  // hysteresis
  const double fine = dt_ / substeps;
  double hysteresis = params_.hys_low * params_.summer_step.final_value() + hysteresis_settled_;
  for (const auto& [when, sign] : recent_flips_) {
    const double tau = (t - when) / fine;
    if (tau <= 0) break;
    const std::size_t index = static_cast<std::size_t>(tau);
    if (index + 1 >= hysteresis_response_.size()) {
      hysteresis += sign * hysteresis_response_.back();
      continue;
    }
    const double w = tau - index;
    hysteresis += sign * (hysteresis_response_[index] + w * (hysteresis_response_[index + 1] - hysteresis_response_[index]));
  }

  return params_.hys_gain * hysteresis + params_.lin_gain * linear;
}

}  // namespace datcor
