// ============================================================================
// clocks.hpp  ring clock frequency, quadrature, duty and phase
// ============================================================================
#pragma once

#include <string>
#include <vector>

#include "wave.hpp"

namespace datcor {

struct Clocks {
  double frequency_mhz       = 0.0;
  double quadrature_error_ui = 0.0;  // worst mean spacing error, UI = half a period
  double duty_pct            = 0.0;  // of the clock furthest from 50 %
  double ck0_first_rise_s    = 0.0;
};

// names run in phase order, so each rises one period / names.size() after
// the one before it and the first follows the last.
Clocks measure_clocks(const Waveform& wave, const std::vector<std::string>& names, double vth,
                      double from, double to);

struct Ring {
  double frequency_mhz = 0.0;
  std::size_t periods  = 0;
};

Ring measure_ring(const Waveform& wave, const std::string& name, double vth, double from,
                  std::size_t min_periods = 10);

// Rising crossing of any listed clock nearest to centre, as (edge - centre) / ui.
double phase_error(const Waveform& wave, const std::vector<std::string>& clocks, double vth,
                   double centre, double ui);

}  // namespace datcor
