// ============================================================================
// prbs.cpp  PRBS generator and differential PWL source
// ============================================================================
#include "prbs.hpp"

#include <cstdio>
#include <stdexcept>

namespace datcor {

std::vector<int> prbs_bits(int order, std::uint64_t seed, std::size_t count) {
  int tap = 0;
  switch (order) {
    case 7:  tap = 6;  break;
    case 15: tap = 14; break;
    case 31: tap = 28; break;
    default: throw std::runtime_error("PRBS order must be 7, 15 or 31, not " + std::to_string(order));
  }
  const std::uint64_t mask = (std::uint64_t{1} << order) - 1;
  if (seed == 0 || seed > mask)
    throw std::runtime_error("PRBS" + std::to_string(order) + " seed must be non-zero and below 2^" +
                             std::to_string(order));

  std::vector<int> bits;
  bits.reserve(count);
  std::uint64_t state = seed;
  for (std::size_t k = 0; k < count; ++k) {
    bits.push_back(static_cast<int>((state >> (order - 1)) & 1));
    const std::uint64_t feedback = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1;
    state = ((state << 1) | feedback) & mask;
  }
  return bits;
}

// ----------------------------------------------------------------------------
// PWL source
// ----------------------------------------------------------------------------
std::string pwl_lines(const std::vector<int>& bits, const PwlSource& source) {
  if (bits.empty()) throw std::runtime_error("no bits for the PWL source");
  if (!(source.ui > 0) || !(source.edge > 0) || !(source.vppd > 0) || source.delay < 0)
    throw std::runtime_error("ui, edge and vppd must be positive and delay not negative");

  // A linear ramp spends 60 % of its length between 20 and 80 %.
  const double ramp = source.edge / 0.6;
  if (!(ramp < source.ui)) throw std::runtime_error("edge is too slow for the UI, ramps would overlap");

  const double swing = source.vppd / 4;
  std::string p_points;
  std::string n_points;
  auto add = [&](double time, int bit) {
    const double offset = bit ? swing : -swing;
    char text[96];
    std::snprintf(text, sizeof text, " %.12g %.12g", time, source.vcm + offset);
    p_points += text;
    std::snprintf(text, sizeof text, " %.12g %.12g", time, source.vcm - offset);
    n_points += text;
  };

  add(0.0, bits[0]);
  for (std::size_t k = 1; k < bits.size(); ++k) {
    if (bits[k] == bits[k - 1]) continue;
    const double boundary = source.delay + k * source.ui;
    add(boundary - ramp / 2, bits[k - 1]);
    add(boundary + ramp / 2, bits[k]);
  }

  return "Vsrc_p src_p 0 PWL(" + p_points.substr(1) + ")\n" +
         "Vsrc_n src_n 0 PWL(" + n_points.substr(1) + ")\n";
}

}  // namespace datcor
