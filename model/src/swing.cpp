// ============================================================================
// swing.cpp  differential peak-to-peak swing over a window
// ============================================================================
#include "swing.hpp"

#include <algorithm>
#include <stdexcept>

namespace datcor {

Swing measure_swing(const Waveform& wave, const std::string& pos, const std::string& neg,
                    double from, double to) {
  if (!(to > from)) throw std::runtime_error("swing: the window is empty");
  if (wave.scale.empty() || from < wave.scale.front() || to > wave.scale.back())
    throw std::runtime_error("swing: the window lies outside the data");
  const auto& p = wave.column(pos);
  const auto& n = wave.column(neg);

  // window ends, then every sample inside
  double high = wave.at(pos, from) - wave.at(neg, from);
  double low = high;
  const double last = wave.at(pos, to) - wave.at(neg, to);
  high = std::max(high, last);
  low = std::min(low, last);
  for (size_t i = 0; i < wave.scale.size(); ++i) {
    if (wave.scale[i] <= from || wave.scale[i] >= to) continue;
    const double v = p[i] - n[i];
    high = std::max(high, v);
    low = std::min(low, v);
  }
  return {high * 1e3, low * 1e3, (high - low) * 1e3};
}

}  // namespace datcor
