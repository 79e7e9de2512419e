// ============================================================================
// state.hpp  node voltages as ngspice initial conditions
// ============================================================================
#pragma once

#include <string>
#include <vector>

#include "wave.hpp"

namespace datcor {

// Node a is read from the vector v(a) and written as .ic v(PREFIXa)=value.
std::string initial_conditions(const Waveform& wave, double time, const std::vector<std::string>& nodes,
                               const std::string& prefix);

}  // namespace datcor
