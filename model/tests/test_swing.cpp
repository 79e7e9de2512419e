// ============================================================================
// test_swing.cpp  differential swing measurement
// ============================================================================
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <cmath>

#include "swing.hpp"

using Catch::Matchers::WithinAbs;

namespace {

// pos - neg = 0.05 + 0.1 sin(2 pi t / 1 ns), so +150 mV to -50 mV
datcor::Waveform offset_sine() {
  datcor::Waveform wave;
  wave.names = {"v(p)", "v(n)"};
  wave.columns.resize(2);
  for (int i = 0; i <= 4000; ++i) {
    const double t = i * 1e-12;
    const double v = 0.05 + 0.1 * std::sin(2 * M_PI * t / 1e-9);
    wave.scale.push_back(t);
    wave.columns[0].push_back(0.9 + v / 2);
    wave.columns[1].push_back(0.9 - v / 2);
  }
  return wave;
}

}  // namespace

TEST_CASE("swing of an offset sine") {
  const auto swing = datcor::measure_swing(offset_sine(), "v(p)", "v(n)", 0.5e-9, 3.5e-9);
  CHECK_THAT(swing.peak_to_peak_mv, WithinAbs(200.0, 0.1));
  CHECK_THAT(swing.max_mv, WithinAbs(150.0, 0.1));
  CHECK_THAT(swing.min_mv, WithinAbs(-50.0, 0.1));
}

TEST_CASE("swapped inputs invert the extremes") {
  const auto swing = datcor::measure_swing(offset_sine(), "v(n)", "v(p)", 0.5e-9, 3.5e-9);
  CHECK_THAT(swing.max_mv, WithinAbs(50.0, 0.1));
  CHECK_THAT(swing.min_mv, WithinAbs(-150.0, 0.1));
}

TEST_CASE("a window shorter than a period sees part of the swing") {
  // 0 to 0.25 ns climbs from +50 mV to the +150 mV crest
  const auto swing = datcor::measure_swing(offset_sine(), "v(p)", "v(n)", 0.0, 0.25e-9);
  CHECK_THAT(swing.peak_to_peak_mv, WithinAbs(100.0, 0.1));
}

TEST_CASE("swing refuses bad windows and names") {
  const auto wave = offset_sine();
  CHECK_THROWS(datcor::measure_swing(wave, "v(p)", "v(n)", 1e-9, 5e-9));
  CHECK_THROWS(datcor::measure_swing(wave, "v(p)", "v(n)", 2e-9, 1e-9));
  CHECK_THROWS(datcor::measure_swing(wave, "v(p)", "v(missing)", 0.5e-9, 1e-9));
}
