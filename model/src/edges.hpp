// ============================================================================
// edges.hpp  threshold crossings of a sampled signal
// ============================================================================
#pragma once

#include <string>
#include <vector>

#include "wave.hpp"

namespace datcor {

enum class Direction { rising, falling };

// Crossing times in [from, to], linearly interpolated. A rising crossing goes
// from below vth to at or above it, a falling one the other way.
std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double vth, Direction direction, double from, double to);

std::vector<double> crossings(const Waveform& wave, const std::string& name, double vth,
                              Direction direction, double from, double to);

// Throws unless [from, to] lies inside the scale and is not empty.
void check_window(const Waveform& wave, double from, double to);

}  // namespace datcor
