// ============================================================================
// ring.cpp  ring frequency table and phase
// ============================================================================
#include "ring.hpp"

#include <algorithm>
#include <stdexcept>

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

// ----------------------------------------------------------------------------
// Table
// ----------------------------------------------------------------------------
RingTable::RingTable(const Params& params) : params_(params) {
  band_fine_.resize(32 * 256);
  for (int band = 0; band < 32; ++band)
    for (int fine = 0; fine < 256; ++fine) band_fine_[band * 256 + fine] = frequency(band, fine);
  integ_.resize(64);
  for (int integ = 0; integ < 64; ++integ) integ_[integ] = integ_ratio(integ);
}

double RingTable::frequency(double band, double fine) const {
  std::vector<double> column(params_.bands.size());
  for (std::size_t i = 0; i < params_.bands.size(); ++i)
    column[i] = interpolate_codes(params_.fines, params_.freq_hz[i], fine);
  return interpolate_codes(params_.bands, column, band);
}

double RingTable::integ_ratio(double integ) const {
  return interpolate_codes(params_.integ_codes, params_.integ_ratio, integ);
}

double RingTable::lookup(int band, int fine, int integ) const {
  band = std::clamp(band, 0, 31);
  fine = std::clamp(fine, 0, 255);
  integ = std::clamp(integ, 0, 63);
  return band_fine_[band * 256 + fine] * integ_[integ];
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
