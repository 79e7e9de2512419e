// ============================================================================
// energy.cpp  supply energy per bit
// ============================================================================
#include "energy.hpp"

#include <stdexcept>

namespace datcor {

Energy measure_energy(const std::vector<double>& time, const std::vector<double>& current,
                      double vdd, double from, double to, long bits) {
  if (bits <= 0) throw std::runtime_error("bit count must be positive");
  if (!(vdd > 0)) throw std::runtime_error("vdd must be positive");
  if (time.empty() || !(from < to) || from < time.front() || to > time.back())
    throw std::runtime_error("energy window is empty or lies outside the data");

  // Trapezoids over the window, with interpolated end points
  double charge = 0.0;
  double t_last = from;
  double i_last = interpolate(time, current, from);
  for (std::size_t k = 0; k < time.size(); ++k) {
    if (time[k] <= from) continue;
    const bool end = time[k] >= to;
    const double t = end ? to : time[k];
    const double i = end ? interpolate(time, current, to) : current[k];
    charge += 0.5 * (i + i_last) * (t - t_last);
    t_last = t;
    i_last = i;
    if (end) break;
  }

  const double mean = charge / (to - from);
  if (!(mean < 0))
    throw std::runtime_error("mean supply current is not negative, so the source delivers no power");

  Energy energy;
  energy.supply_ma = -mean * 1e3;
  energy.pj_per_bit = -vdd * charge / bits * 1e12;
  return energy;
}

Energy measure_energy(const Waveform& wave, const std::string& current, double vdd, double from,
                      double to, long bits) {
  return measure_energy(wave.scale, wave.column(current), vdd, from, to, bits);
}

}  // namespace datcor
