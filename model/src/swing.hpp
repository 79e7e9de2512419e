// ============================================================================
// swing.hpp  differential peak-to-peak swing over a window
// ============================================================================
#pragma once

#include <string>

#include "wave.hpp"

namespace datcor {

struct Swing {
  double max_mv;
  double min_mv;
  double peak_to_peak_mv;
};

// pos minus neg over [from, to]; throws when the window leaves the data.
Swing measure_swing(const Waveform& wave, const std::string& pos, const std::string& neg,
                    double from, double to);

}  // namespace datcor
