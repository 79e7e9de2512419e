// ============================================================================
// test_prbs.cpp  PRBS generator and PWL source tests
// ============================================================================
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include <cstdlib>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include "prbs.hpp"

using Catch::Matchers::WithinAbs;

namespace {

// Points of the PWL(...) list on one line of the source text
std::vector<double> pwl_points(const std::string& lines, const std::string& source) {
  const auto start = lines.find(source);
  const auto open = lines.find('(', start);
  const auto close = lines.find(')', open);
  std::vector<double> values;
  const char* cursor = lines.c_str() + open + 1;
  const char* end = lines.c_str() + close;
  while (cursor < end) {
    char* next = nullptr;
    values.push_back(std::strtod(cursor, &next));
    cursor = next;
  }
  return values;
}

double value_at(const std::vector<double>& points, double t) {
  for (size_t i = 2; i < points.size(); i += 2)
    if (t <= points[i])
      return points[i - 1] + (t - points[i - 2]) / (points[i] - points[i - 2]) * (points[i + 1] - points[i - 1]);
  return points.back();
}

double crossing(const std::vector<double>& points, double level, double from, double to) {
  for (int i = 0; i < 60; ++i) {
    const double middle = 0.5 * (from + to);
    if ((value_at(points, from) - level) * (value_at(points, middle) - level) <= 0)
      to = middle;
    else
      from = middle;
  }
  return 0.5 * (from + to);
}

}  // namespace

// ----------------------------------------------------------------------------
// Sequences
// ----------------------------------------------------------------------------
TEST_CASE("PRBS7 has period 127 and every non-zero pattern once", "[prbs]") {
  const auto bits = datcor::prbs_bits(7, 0x5A, 127 + 6);
  std::set<int> patterns;
  for (int k = 0; k < 127; ++k) {
    int pattern = 0;
    for (int j = 0; j < 7; ++j) pattern = (pattern << 1) | bits[k + j];
    patterns.insert(pattern);
  }
  REQUIRE(patterns.size() == 127);
  REQUIRE(patterns.count(0) == 0);

  const auto longer = datcor::prbs_bits(7, 0x5A, 400);
  for (int k = 0; k + 127 < 400; ++k) REQUIRE(longer[k] == longer[k + 127]);
}

TEST_CASE("PRBS first bits from a known seed", "[prbs]") {
  const std::string expected = "101101011011110110001101";
  const auto bits = datcor::prbs_bits(7, 0x5A, expected.size());
  std::string text;
  for (int bit : bits) text += bit ? '1' : '0';
  REQUIRE(text == expected);

  // PRBS15 from 1: fourteen zeros of seed, a one, then x^15 + x^14 + 1 feedback
  const auto prbs15 = datcor::prbs_bits(15, 1, 40);
  for (int k = 0; k < 14; ++k) REQUIRE(prbs15[k] == 0);
  REQUIRE(prbs15[14] == 1);
  for (int k = 0; k + 15 < 40; ++k) REQUIRE(prbs15[k + 15] == (prbs15[k] ^ prbs15[k + 1]));

  const auto prbs31 = datcor::prbs_bits(31, 0x12345678, 200);
  for (int k = 0; k + 31 < 200; ++k) REQUIRE(prbs31[k + 31] == (prbs31[k] ^ prbs31[k + 3]));
}

TEST_CASE("PRBS15 period is 32767", "[prbs]") {
  const auto bits = datcor::prbs_bits(15, 0x4321, 32767 + 15);
  std::vector<bool> seen(32768, false);
  for (int k = 0; k < 32767; ++k) {
    int pattern = 0;
    for (int j = 0; j < 15; ++j) pattern = (pattern << 1) | bits[k + j];
    REQUIRE_FALSE(seen[pattern]);
    seen[pattern] = true;
  }
  REQUIRE_FALSE(seen[0]);
}

TEST_CASE("bad order or seed is refused", "[prbs]") {
  REQUIRE_THROWS_AS(datcor::prbs_bits(9, 1, 10), std::runtime_error);
  REQUIRE_THROWS_AS(datcor::prbs_bits(7, 0, 10), std::runtime_error);
  REQUIRE_THROWS_AS(datcor::prbs_bits(7, 128, 10), std::runtime_error);
}

// ----------------------------------------------------------------------------
// PWL source
// ----------------------------------------------------------------------------
TEST_CASE("PWL levels and ramp timing at a bit boundary", "[prbs]") {
  datcor::PwlSource source;
  source.ui = 1e-9;
  source.edge = 60e-12;
  source.vppd = 0.8;
  source.vcm = 0.6;
  source.delay = 2e-9;
  const std::string lines = datcor::pwl_lines({0, 1, 1, 0}, source);
  const auto p = pwl_points(lines, "Vsrc_p src_p 0 PWL(");
  const auto n = pwl_points(lines, "Vsrc_n src_n 0 PWL(");

  // levels: a one puts p at vcm + vppd/4
  REQUIRE_THAT(value_at(p, 1e-9), WithinAbs(0.4, 1e-12));
  REQUIRE_THAT(value_at(p, 3.5e-9), WithinAbs(0.8, 1e-12));
  REQUIRE_THAT(value_at(n, 3.5e-9), WithinAbs(0.4, 1e-12));
  REQUIRE_THAT(value_at(p, 5.5e-9), WithinAbs(0.4, 1e-12));

  // 0 to 1 at 3 ns: 20 to 80 % in 60 ps, centred on the boundary
  const double t20 = crossing(p, 0.4 + 0.2 * 0.4, 2.5e-9, 3.5e-9);
  const double t80 = crossing(p, 0.4 + 0.8 * 0.4, 2.5e-9, 3.5e-9);
  REQUIRE_THAT(t80 - t20, WithinAbs(60e-12, 1e-15));
  REQUIRE_THAT(0.5 * (t20 + t80), WithinAbs(3e-9, 1e-15));
  REQUIRE_THAT(value_at(p, 3e-9 - 50e-12), WithinAbs(0.4, 1e-9));
  REQUIRE_THAT(value_at(p, 3e-9 + 50e-12), WithinAbs(0.8, 1e-9));

  // 1 to 0 at 5 ns, the n side rising
  REQUIRE_THAT(value_at(n, 5e-9), WithinAbs(0.6, 1e-9));
  REQUIRE_THAT(value_at(n, 5e-9 + 25e-12), WithinAbs(0.7, 1e-9));
  REQUIRE_THAT(value_at(p, 5e-9 + 25e-12), WithinAbs(0.5, 1e-9));
}

TEST_CASE("PWL refuses ramps longer than a UI", "[prbs]") {
  datcor::PwlSource source;
  source.ui = 100e-12;
  source.edge = 60e-12;
  source.vppd = 0.8;
  source.vcm = 0.6;
  REQUIRE_THROWS_AS(datcor::pwl_lines({0, 1}, source), std::runtime_error);
  REQUIRE_THROWS_AS(datcor::pwl_lines({}, source), std::runtime_error);
}
