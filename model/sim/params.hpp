// ============================================================================
// params.hpp  model parameter file of one corner
// ============================================================================
#pragma once

#include <array>
#include <string>
#include <vector>

namespace datcor {

// Sampled from t = 0 at dt; held at the last value after the end.
struct SampledWave {
  double dt = 0.0;
  std::vector<double> values;

  double at(double t) const;
  double duration() const { return dt * (values.size() - 1); }
  double final_value() const { return values.back(); }
};

enum Sampler { d0 = 0, e0 = 1, d1 = 2, e1 = 3, mon = 4 };
constexpr int sampler_count = 5;

struct Params {
  std::string corner_name;
  std::string process;
  double vdd    = 0.0;
  double temp_c = 0.0;

  double ui           = 0.0;
  double reference_hz = 0.0;

  SampledWave plate_to_preamp;
  double preamp_limit  = 0.0;
  double preamp_offset = 0.0;

  double hys_upper = 0.0;
  double hys_lower = 0.0;
  double hys_low   = 0.0;
  double hys_high  = 0.0;
  SampledWave hys_step;

  SampledWave linear_step;

  double hys_gain = 0.0;
  double lin_gain = 0.0;
  SampledWave summer_step;

  // Each sampler and each monitor code has two thresholds at the summer
  // output: the rising one, met after a 0, and the falling one, after a 1.
  // The monitor's thresholds hold its own offset, and its entries in the
  // sampler arrays stay at zero.
  std::array<double, sampler_count> sampler_rising{};
  std::array<double, sampler_count> sampler_falling{};
  double aperture = 0.0;
  std::vector<double> monitor_rising;
  std::vector<double> monitor_falling;

  bool has_monitor() const;
  double monitor_mean(int code) const;

  double ck90_ui  = 0.0;
  double ck180_ui = 0.0;
  double ck270_ui = 0.0;
  double quadrature_error_ui = 0.0;
  double duty_pct = 0.0;

  std::vector<int> bands;
  // First band of each segment after the first, where a DAC weight steps;
  // the table is never read across one.
  std::vector<int> band_steps;
  std::vector<int> fines;
  std::vector<std::vector<double>> freq_hz;
  // Points read on their own, outside the grid. A table that holds any is
  // partial: a code neither on one of the grid's bands nor listed has no
  // frequency.
  struct RingPoint {
    int band = 0;
    int fine = 0;
    double freq_hz = 0.0;
  };
  std::vector<RingPoint> ring_points;
  std::vector<int> integ_codes;
  std::vector<double> integ_ratio;
  double up_ratio = 0.0;
  double dn_ratio = 0.0;

  // From the ck0 edge that takes the next D0 to the ring, for the halves of
  // a period's vote through e0 and e1
  double bbpd_latency_e0 = 0.0;
  double bbpd_latency_e1 = 0.0;
};

// Decision of a latch whose threshold follows its last decision
inline int latch_decision(double input, double rising, double falling, int last) {
  return input > (last ? falling : rising) ? 1 : 0;
}

// Throws unless the monitor's 64 threshold pairs are present.
void require_monitor(const Params& params);

// Throws on a missing file, bad JSON, a missing key or an implausible value.
Params load_params(const std::string& path);
Params parse_params(const std::string& text);

}  // namespace datcor
