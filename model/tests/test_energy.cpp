// ============================================================================
// test_energy.cpp  supply energy tests
// ============================================================================
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include <stdexcept>
#include <vector>

#include "energy.hpp"

using Catch::Matchers::WithinAbs;
using Catch::Matchers::WithinRel;

namespace {

constexpr double ui = 666.67e-12;

std::vector<double> times(double step, double end) {
  std::vector<double> result;
  for (int i = 0; i * step <= end * (1 + 1e-12); ++i) result.push_back(i * step);
  return result;
}

}  // namespace

TEST_CASE("constant supply current gives the known energy", "[energy]") {
  const auto time = times(1e-12, 80e-9);
  const std::vector<double> current(time.size(), -10e-3);
  const auto energy = datcor::measure_energy(time, current, 1.8, 5e-9, 5e-9 + 100 * ui, 100);

  REQUIRE_THAT(energy.pj_per_bit, WithinAbs(12.0, 1e-3));
  REQUIRE_THAT(energy.pj_per_bit, WithinRel(1.8 * 10e-3 * ui * 1e12, 1e-9));
  REQUIRE_THAT(energy.supply_ma, WithinRel(10.0, 1e-9));
}

TEST_CASE("a square wave gives its mean", "[energy]") {
  // -20 mA for 1 ns, then -4 mA for 3 ns, with 1 ps edges
  std::vector<double> time;
  std::vector<double> current;
  for (int period = 0; period < 10; ++period) {
    const double start = period * 4e-9;
    for (double t : {start, start + 1e-9 - 1e-12, start + 1e-9, start + 4e-9 - 1e-12}) {
      time.push_back(t);
      current.push_back(t - start < 1e-9 - 0.5e-12 ? -20e-3 : -4e-3);
    }
  }
  const auto energy = datcor::measure_energy(time, current, 1.8, 4e-9, 36e-9, 48);

  REQUIRE_THAT(energy.supply_ma, WithinAbs(8.0, 0.01));
  REQUIRE_THAT(energy.pj_per_bit, WithinAbs(1.8 * 8e-3 * 32e-9 / 48 * 1e12, 0.01));
}

TEST_CASE("energy refuses a sink, an empty bit count and a window off the data", "[energy]") {
  const auto time = times(1e-12, 80e-9);
  const std::vector<double> sink(time.size(), 10e-3);
  const std::vector<double> source(time.size(), -10e-3);

  REQUIRE_THROWS_AS(datcor::measure_energy(time, sink, 1.8, 5e-9, 50e-9, 100), std::runtime_error);
  REQUIRE_THROWS_AS(datcor::measure_energy(time, source, 1.8, 5e-9, 50e-9, 0), std::runtime_error);
  REQUIRE_THROWS_AS(datcor::measure_energy(time, source, 1.8, 5e-9, 90e-9, 100), std::runtime_error);
  REQUIRE_THROWS_AS(datcor::measure_energy(time, source, 1.8, -1e-9, 50e-9, 100), std::runtime_error);
  REQUIRE_THROWS_AS(datcor::measure_energy(time, source, 1.8, 50e-9, 5e-9, 100), std::runtime_error);
}
