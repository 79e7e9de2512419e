// ============================================================================
// energy.hpp  supply energy per bit
// ============================================================================
#pragma once

#include <string>
#include <vector>

#include "wave.hpp"

namespace datcor {

struct Energy {
  double pj_per_bit = 0.0;
  double supply_ma  = 0.0;  // mean, positive when the supply delivers power
};

// current is as ngspice reports a voltage source: into its positive node.
Energy measure_energy(const std::vector<double>& time, const std::vector<double>& current,
                      double vdd, double from, double to, long bits);

Energy measure_energy(const Waveform& wave, const std::string& current, double vdd, double from,
                      double to, long bits);

}  // namespace datcor
