// ============================================================================
// edges.cpp  threshold crossings of a sampled signal
// ============================================================================
#include "edges.hpp"

#include <sstream>
#include <stdexcept>

namespace datcor {

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double vth, Direction direction, double from, double to) {
  std::vector<double> found;
  for (size_t i = 1; i < time.size(); ++i) {
    const double before = value[i - 1];
    const double after = value[i];
    const bool rising = before < vth && after >= vth;
    const bool falling = before >= vth && after < vth;
    if (direction == Direction::rising ? !rising : !falling) continue;

    const double t = time[i - 1] + (vth - before) / (after - before) * (time[i] - time[i - 1]);
    if (t >= from && t <= to) found.push_back(t);
  }
  return found;
}

std::vector<double> crossings(const Waveform& wave, const std::string& name, double vth,
                              Direction direction, double from, double to) {
  return crossings(wave.scale, wave.column(name), vth, direction, from, to);
}

void check_window(const Waveform& wave, double from, double to) {
  if (!(from < to) || from < wave.scale.front() || to > wave.scale.back()) {
    std::ostringstream message;
    message << "window [" << from << ", " << to << "] is empty or lies outside the data ["
            << wave.scale.front() << ", " << wave.scale.back() << "]";
    throw std::runtime_error(message.str());
  }
}

}  // namespace datcor
