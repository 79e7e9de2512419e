// ============================================================================
// codes.hpp  ring code table lookup
// ============================================================================
#pragma once

#include <string>
#include <vector>

namespace datcor {

struct CodePoint {
  int band       = 0;
  int fine       = 0;
  double freq_hz = 0.0;
};

// JSON of the form {"points": [{"band": 0, "fine": 12, "freq_hz": 7.5e8}, ...]}
std::vector<CodePoint> read_code_table(const std::string& path);

// Nearest in frequency; the first listed wins a tie.
const CodePoint& nearest_code(const std::vector<CodePoint>& points, double target_hz);

const CodePoint& find_code(const std::vector<CodePoint>& points, int band, int fine);

}  // namespace datcor
