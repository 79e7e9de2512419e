// ============================================================================
// eye.hpp  NRZ eye opening against the sent bits
// ============================================================================
#pragma once

#include <string>
#include <vector>

#include "wave.hpp"

namespace datcor {

struct Eye {
  double height_v    = 0.0;  // largest inner opening, differential
  double width_ui    = 0.0;  // positive run around the best phase
  double centre_s    = 0.0;  // eye centre of the first whole slot in the window
  double latency_ui  = 0.0;  // launch of a bit to its eye centre
  std::size_t slots  = 0;    // UIs at the best phase
  std::vector<double> opening;  // inner opening per offset bin from launch, V
};

constexpr int eye_bins_per_ui = 64;
constexpr int eye_max_latency_ui = 20;
constexpr std::size_t eye_min_slots = 32;

// Bit k of bits is launched at first_bit + k * ui.
Eye measure_eye(const std::vector<double>& time, const std::vector<double>& signal,
                const std::vector<int>& bits, double ui, double from, double to, double first_bit);

Eye measure_eye(const Waveform& wave, const std::string& pos, const std::string& neg,
                const std::vector<int>& bits, double ui, double from, double to, double first_bit);

}  // namespace datcor
