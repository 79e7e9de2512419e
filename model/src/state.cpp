// ============================================================================
// state.cpp  node voltages as ngspice initial conditions
// ============================================================================
#include "state.hpp"

#include <cstdio>
#include <stdexcept>

namespace datcor {

std::string initial_conditions(const Waveform& wave, double time, const std::vector<std::string>& nodes,
                               const std::string& prefix) {
  if (nodes.empty()) throw std::runtime_error("no nodes given");
  std::string lines;
  for (const auto& node : nodes) {
    const double value = wave.at("v(" + node + ")", time);
    char number[32];
    std::snprintf(number, sizeof number, "%.9g", value);
    lines += ".ic v(" + prefix + node + ")=" + number + "\n";
  }
  return lines;
}

}  // namespace datcor
