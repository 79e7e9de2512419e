// ============================================================================
// prbs.hpp  PRBS generator and differential PWL source
// ============================================================================
#pragma once

#include <cstdint>
#include <string>
#include <vector>

namespace datcor {

// Orders 7, 15 and 31 (x^7+x^6+1, x^15+x^14+1, x^31+x^28+1). The seed is the
// initial register, and its bits are sent first, most significant first.
std::vector<int> prbs_bits(int order, std::uint64_t seed, std::size_t count);

struct PwlSource {
  double ui    = 0.0;  // s
  double edge  = 0.0;  // 20 to 80 % time, s
  double vppd  = 0.0;  // differential peak to peak, V
  double vcm   = 0.0;  // V
  double delay = 0.0;  // start of bit 0, s
};

// Two ngspice lines, Vsrc_p and Vsrc_n, each on one physical line.
std::string pwl_lines(const std::vector<int>& bits, const PwlSource& source);

}  // namespace datcor
