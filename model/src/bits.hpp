// ============================================================================
// bits.hpp  sampled bit streams and their comparison
// ============================================================================
#pragma once

#include <string>
#include <vector>

#include "wave.hpp"

namespace datcor {

// One bit a line, 0 or 1. Blank lines are skipped and anything else throws.
std::vector<int> read_bits(const std::string& path);
void write_bits(const std::string& path, const std::vector<int>& bits);

struct Samples {
  std::vector<int> bits;  // signals in the given order, edge after edge
  std::size_t edges = 0;
};

// Samples every signal at each rising clock crossing after from, plus delay.
// Edges whose sample time falls beyond the data are left out.
Samples sample_bits(const Waveform& wave, const std::string& clock, double vth, double delay,
                    double from, const std::vector<std::string>& signals);

struct Comparison {
  std::size_t errors   = 0;
  std::size_t compared = 0;
  long latency         = 0;  // received index minus sent index
  long first_index     = 0;  // received index of the first compared bit
};

// Received stream r[2m] = d0[m], r[2m+1] = d1[m], the architecture's bit
// order, with no other interleave tried. Sent bit j (skip <= j < skip + count)
// is compared with r[j + latency]. The latency with the fewest errors wins, a
// bit that r does not reach counting as an error, and ties go to the
// smallest latency.
Comparison compare_bits(const std::vector<int>& d0, const std::vector<int>& d1,
                        const std::vector<int>& sent, std::size_t skip, std::size_t count);

}  // namespace datcor
