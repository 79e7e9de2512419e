// ============================================================================
// test_clocks.cpp  clock, ring and phase tests
// ============================================================================
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include <cmath>
#include <stdexcept>
#include <string>
#include <vector>

#include "clocks.hpp"

using Catch::Matchers::WithinAbs;

namespace {

constexpr double period = 1.0 / 750e6;
constexpr double ui = period / 2;
constexpr double edge = 50e-12;

struct Clock {
  std::string name;
  double delay = 0.0;  // mid-swing of the first rising edge
  double duty = 0.5;
  bool inverted = false;
};

// Rail-to-rail trapezoids with 50 ps linear edges, sampled every 2 ps
datcor::Waveform clocks(const std::vector<Clock>& list, double end = 20e-9) {
  datcor::Waveform wave;
  wave.columns.resize(list.size());
  for (const auto& clock : list) wave.names.push_back(clock.name);
  for (double t = 0; t <= end; t += 2e-12) {
    wave.scale.push_back(t);
    for (size_t c = 0; c < list.size(); ++c) {
      const double phase = std::fmod(t - list[c].delay + edge / 2 + 10 * period, period);
      const double high = list[c].duty * period;
      double v = 0.0;
      if (phase < edge)
        v = phase / edge;
      else if (phase < high)
        v = 1.0;
      else if (phase < high + edge)
        v = 1.0 - (phase - high) / edge;
      wave.columns[c].push_back(1.8 * (list[c].inverted ? 1.0 - v : v));
    }
  }
  return wave;
}

std::vector<Clock> quadrature() {
  return {{"v(ck0)", 0.3e-9}, {"v(ck90)", 0.3e-9 + ui / 2}, {"v(ck180)", 0.3e-9 + ui}, {"v(ck270)", 0.3e-9 + 1.5 * ui}};
}

const std::vector<std::string> names = {"v(ck0)", "v(ck90)", "v(ck180)", "v(ck270)"};

}  // namespace

// ----------------------------------------------------------------------------
// Quadrature clocks
// ----------------------------------------------------------------------------
TEST_CASE("ideal quadrature clocks", "[clocks]") {
  const auto result = datcor::measure_clocks(clocks(quadrature()), names, 0.9, 1e-9, 19e-9);

  REQUIRE_THAT(result.frequency_mhz, WithinAbs(750.0, 0.01));
  REQUIRE_THAT(result.quadrature_error_ui, WithinAbs(0.0, 1e-4));
  REQUIRE_THAT(result.duty_pct, WithinAbs(50.0, 0.01));
  REQUIRE_THAT(result.ck0_first_rise_s, WithinAbs(0.3e-9 + period, 1e-13));
}

TEST_CASE("one clock 10 ps late gives 10 ps of quadrature error", "[clocks]") {
  auto list = quadrature();
  list[1].delay += 10e-12;
  const auto result = datcor::measure_clocks(clocks(list), names, 0.9, 1e-9, 19e-9);

  REQUIRE_THAT(result.quadrature_error_ui, WithinAbs(10e-12 / ui, 1e-4));
  REQUIRE_THAT(result.frequency_mhz, WithinAbs(750.0, 0.01));
}

TEST_CASE("the worst duty is reported wherever it lies", "[clocks]") {
  auto list = quadrature();
  list[0].duty = 0.53;
  list[3].duty = 0.48;
  REQUIRE_THAT(datcor::measure_clocks(clocks(list), names, 0.9, 1e-9, 19e-9).duty_pct, WithinAbs(53.0, 0.01));

  list[0].duty = 0.48;
  list[3].duty = 0.53;
  REQUIRE_THAT(datcor::measure_clocks(clocks(list), names, 0.9, 1e-9, 19e-9).duty_pct, WithinAbs(53.0, 0.01));

  list[0].duty = 0.47;
  list[3].duty = 0.51;
  REQUIRE_THAT(datcor::measure_clocks(clocks(list), names, 0.9, 1e-9, 19e-9).duty_pct, WithinAbs(47.0, 0.01));
}

TEST_CASE("an inverted clock shows as half a period of quadrature error", "[clocks]") {
  auto list = quadrature();
  list[1].inverted = true;
  const auto result = datcor::measure_clocks(clocks(list), names, 0.9, 1e-9, 19e-9);

  REQUIRE_THAT(result.quadrature_error_ui, WithinAbs(1.0, 0.01));
}

TEST_CASE("clocks refuse too few edges or a bad window", "[clocks]") {
  const auto wave = clocks(quadrature());
  REQUIRE_THROWS_AS(datcor::measure_clocks(wave, names, 0.9, 1e-9, 1e-9 + 1.5 * period), std::runtime_error);
  REQUIRE_THROWS_AS(datcor::measure_clocks(wave, names, 0.9, 1e-9, 25e-9), std::runtime_error);
  REQUIRE_THROWS_AS(datcor::measure_clocks(wave, {"v(ck0)", "v(ck45)"}, 0.9, 1e-9, 19e-9), std::runtime_error);
  REQUIRE_THROWS_AS(datcor::measure_clocks(wave, names, 2.5, 1e-9, 19e-9), std::runtime_error);
}

// ----------------------------------------------------------------------------
// Ring and phase
// ----------------------------------------------------------------------------
TEST_CASE("ring frequency over whole periods", "[clocks]") {
  const auto wave = clocks({{"v(ph0)", 0.1e-9}});
  const auto ring = datcor::measure_ring(wave, "v(ph0)", 0.9, 2e-9);

  REQUIRE_THAT(ring.frequency_mhz, WithinAbs(750.0, 0.01));
  REQUIRE(ring.periods == 12);
  REQUIRE_THROWS_AS(datcor::measure_ring(wave, "v(ph0)", 0.9, 20e-9 - 9.5 * period), std::runtime_error);
  REQUIRE_THROWS_AS(datcor::measure_ring(wave, "v(ph1)", 0.9, 2e-9), std::runtime_error);
}

TEST_CASE("ring frequency over a short window with a lower period count", "[clocks]") {
  const auto wave = clocks({{"v(ph0)", 0.1e-9}});
  const double from = 20e-9 - 6.5 * period;
  const auto ring = datcor::measure_ring(wave, "v(ph0)", 0.9, from, 5);

  REQUIRE_THAT(ring.frequency_mhz, WithinAbs(750.0, 0.01));
  REQUIRE(ring.periods == 5);
  REQUIRE_THROWS_AS(datcor::measure_ring(wave, "v(ph0)", 0.9, from, 6), std::runtime_error);
  REQUIRE_THROWS_AS(datcor::measure_ring(wave, "v(ph0)", 0.9, from, 0), std::runtime_error);
}

TEST_CASE("phase error takes the nearest edge of either clock", "[clocks]") {
  const std::vector<Clock> list = {{"v(ck0)", 1e-9}, {"v(ck180)", 1e-9 + ui}};
  const auto wave = clocks(list);
  const double ck180_edge = 1e-9 + ui + 4 * period;

  // centre 20 ps after a ck180 edge, so the clock is early
  for (const auto& order : {std::vector<std::string>{"v(ck0)", "v(ck180)"}, std::vector<std::string>{"v(ck180)", "v(ck0)"}}) {
    REQUIRE_THAT(datcor::phase_error(wave, order, 0.9, ck180_edge + 20e-12, ui), WithinAbs(-20e-12 / ui, 1e-5));
    REQUIRE_THAT(datcor::phase_error(wave, order, 0.9, ck180_edge + ui - 30e-12, ui), WithinAbs(30e-12 / ui, 1e-5));
  }

  REQUIRE_THROWS_AS(datcor::phase_error(wave, {"v(ck0)"}, 0.9, 30e-9, ui), std::runtime_error);
  REQUIRE_THROWS_AS(datcor::phase_error(wave, {"v(ck0)"}, 2.5, 5e-9, ui), std::runtime_error);
}
