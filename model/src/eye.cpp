// ============================================================================
// eye.cpp  NRZ eye opening against the sent bits
// ============================================================================
#include "eye.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace datcor {

Eye measure_eye(const std::vector<double>& time, const std::vector<double>& signal,
                const std::vector<int>& bits, double ui, double from, double to, double first_bit) {
  if (!(ui > 0)) throw std::runtime_error("ui must be positive");
  if (time.empty() || !(from < to) || from < time.front() || to > time.back())
    throw std::runtime_error("eye window is empty or lies outside the data");
  if (bits.empty()) throw std::runtime_error("no sent bits");

  // Resample on a grid of 64 bins a UI, aligned to the launch of bit 0
  const double step = ui / eye_bins_per_ui;
  const long first_index = static_cast<long>(std::ceil((from - first_bit) / step - 1e-6));
  const long last_index = static_cast<long>(std::floor((to - first_bit) / step + 1e-6));
  std::vector<double> grid;
  for (long i = first_index; i <= last_index; ++i) {
    const double t = std::clamp(first_bit + i * step, from, to);
    grid.push_back(interpolate(time, signal, t));
  }

  // Inner opening for every offset from launch, up to 20 UI of latency
  const int offsets = (eye_max_latency_ui + 1) * eye_bins_per_ui;
  const double closed = -std::numeric_limits<double>::infinity();
  Eye eye;
  eye.opening.assign(offsets, closed);
  std::vector<std::size_t> slots(offsets, 0);

  for (int offset = 0; offset < offsets; ++offset) {
    double lowest_one = std::numeric_limits<double>::infinity();
    double highest_zero = -std::numeric_limits<double>::infinity();
    std::size_t ones = 0;
    std::size_t zeros = 0;
    for (std::size_t k = 0; k < bits.size(); ++k) {
      const long i = static_cast<long>(k) * eye_bins_per_ui + offset;
      if (i < first_index) continue;
      if (i > last_index) break;
      const double value = grid[i - first_index];
      if (bits[k]) {
        lowest_one = std::min(lowest_one, value);
        ++ones;
      } else {
        highest_zero = std::max(highest_zero, value);
        ++zeros;
      }
    }
    slots[offset] = ones + zeros;
    if (ones && zeros && slots[offset] >= eye_min_slots) eye.opening[offset] = lowest_one - highest_zero;
  }

  const int best = static_cast<int>(std::max_element(eye.opening.begin(), eye.opening.end()) -
                                    eye.opening.begin());
  if (eye.opening[best] == closed)
    throw std::runtime_error("window holds too few slots with both ones and zeros (at least " +
                             std::to_string(eye_min_slots) + " are needed)");

  // Positive run around the best bin, at most one UI long. The run grows
  // toward the larger neighbour, so an eye open at every bin still ends up
  // centred between the two crossings.
  int left = best;
  int right = best;
  if (eye.opening[best] > 0) {
    while (right - left + 1 < eye_bins_per_ui) {
      const double below = left > 0 ? eye.opening[left - 1] : closed;
      const double above = right + 1 < offsets ? eye.opening[right + 1] : closed;
      if (!(below > 0) && !(above > 0)) break;
      if (below >= above)
        --left;
      else
        ++right;
    }
    eye.width_ui = static_cast<double>(right - left + 1) / eye_bins_per_ui;
  }

  eye.height_v = eye.opening[best];
  eye.slots = slots[best];
  eye.latency_ui = 0.5 * (left + right) / eye_bins_per_ui;

  const double centre = first_bit + eye.latency_ui * ui;
  eye.centre_s = centre + std::ceil((from + ui / 2 - centre) / ui - 1e-9) * ui;
  return eye;
}

Eye measure_eye(const Waveform& wave, const std::string& pos, const std::string& neg,
                const std::vector<int>& bits, double ui, double from, double to, double first_bit) {
  const std::vector<double>& p = wave.column(pos);
  const std::vector<double>& n = wave.column(neg);
  std::vector<double> difference(p.size());
  for (std::size_t i = 0; i < p.size(); ++i) difference[i] = p[i] - n[i];
  return measure_eye(wave.scale, difference, bits, ui, from, to, first_bit);
}

}  // namespace datcor
