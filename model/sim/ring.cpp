// ============================================================================
// ring.cpp  ring frequency table and phase
// ============================================================================
#include "ring.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <sstream>
#include <string>

namespace datcor {

double interpolate_codes(const std::vector<int>& codes, const std::vector<double>& values, double code) {
  if (codes.size() != values.size() || codes.empty()) throw std::runtime_error("code table sizes differ");
  if (codes.size() == 1) return values.front();
  std::size_t upper = std::upper_bound(codes.begin(), codes.end(), code) - codes.begin();
  upper = std::clamp<std::size_t>(upper, 1, codes.size() - 1);
  const std::size_t lower = upper - 1;
  const double weight = (code - codes[lower]) / static_cast<double>(codes[upper] - codes[lower]);
  return values[lower] + weight * (values[upper] - values[lower]);
}

double interpolate_bend(const std::vector<int>& codes, const std::vector<double>& values, double code) {
  if (codes.size() != values.size() || codes.empty()) throw std::runtime_error("code table sizes differ");
  if (codes.size() == 1) return values.front();
  const std::size_t count = std::min<std::size_t>(codes.size(), 4);
  std::size_t upper = std::upper_bound(codes.begin(), codes.end(), code) - codes.begin();
  upper = std::clamp<std::size_t>(upper, 1, codes.size() - 1);
  const std::size_t first = std::min(upper > 1 ? upper - 2 : 0, codes.size() - count);

  // Lagrange form
  double sum = 0.0;
  for (std::size_t i = first; i < first + count; ++i) {
    double weight = 1.0;
    for (std::size_t j = first; j < first + count; ++j)
      if (j != i) weight *= (code - codes[j]) / static_cast<double>(codes[i] - codes[j]);
    sum += weight * values[i];
  }
  return sum;
}

// ----------------------------------------------------------------------------
// Table
// ----------------------------------------------------------------------------
namespace {

std::runtime_error missing_point(double band, double fine) {
  std::ostringstream text;
  text << "the ring table holds no point at band " << band << " and fine " << fine;
  return std::runtime_error(text.str());
}

}  // namespace

RingTable::RingTable(const Params& params) : params_(params) {
  band_fine_.resize(32 * 256);
  for (int band = 0; band < 32; ++band)
    for (int fine = 0; fine < 256; ++fine)
      band_fine_[band * 256 + fine] = held(band) ? frequency(band, fine) : std::nan("");
  for (const auto& point : params_.ring_points) band_fine_[point.band * 256 + point.fine] = point.freq_hz;
  integ_.resize(64);
  for (int integ = 0; integ < 64; ++integ) integ_[integ] = integ_ratio(integ);
}

bool RingTable::held(double band) const {
  return params_.ring_points.empty() ||
         std::find(params_.bands.begin(), params_.bands.end(), band) != params_.bands.end();
}

double RingTable::frequency(double band, double fine) const {
  for (const auto& point : params_.ring_points)
    if (point.band == band && point.fine == fine) return point.freq_hz;
  if (!held(band)) throw missing_point(band, fine);
  const auto segment = [&](double code) {
    return std::upper_bound(params_.band_steps.begin(), params_.band_steps.end(), code) -
           params_.band_steps.begin();
  };

  std::vector<int> bands;
  std::vector<double> column;
  for (std::size_t i = 0; i < params_.bands.size(); ++i) {
    if (segment(params_.bands[i]) != segment(band)) continue;
    bands.push_back(params_.bands[i]);
    column.push_back(interpolate_bend(params_.fines, params_.freq_hz[i], fine));
  }
  return interpolate_bend(bands, column, band);
}

double RingTable::integ_ratio(double integ) const {
  return interpolate_codes(params_.integ_codes, params_.integ_ratio, integ);
}

double RingTable::lookup(int band, int fine, int integ) const {
  band = std::clamp(band, 0, 31);
  fine = std::clamp(fine, 0, 255);
  integ = std::clamp(integ, 0, 63);
  const double hz = band_fine_[band * 256 + fine];
  if (std::isnan(hz))
    throw missing_point(band, fine);
  return hz * integ_[integ];
}

// ----------------------------------------------------------------------------
// Phase
// ----------------------------------------------------------------------------
void RingPhase::advance(double time) {
  fraction_ += frequency_ * (time - time_);
  time_ = time;
}

void RingPhase::set_frequency(double time, double hz) {
  advance(time);
  frequency_ = hz;
}

double RingPhase::time_of(long cycles, double fraction) const {
  return time_ + (cycles + fraction - fraction_) / frequency_;
}

}  // namespace datcor
