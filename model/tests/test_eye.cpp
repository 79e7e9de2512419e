// ============================================================================
// test_eye.cpp  eye measurement tests
// ============================================================================
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include <cmath>
#include <stdexcept>
#include <vector>

#include "eye.hpp"
#include "prbs.hpp"

using Catch::Matchers::WithinAbs;

namespace {

constexpr double ui = 666.67e-12;
constexpr double launch = 1e-9;
constexpr double bin = ui / 64;

// Differential NRZ of +-amplitude with linear ramps centred on each boundary,
// arriving lag after launch, plus an optional sinusoid.
struct Stream {
  std::vector<int> bits = datcor::prbs_bits(7, 0x7F, 300);
  double ramp = 100e-12;
  double amplitude = 0.2;
  double lag = 0.0;
  double ripple = 0.0;

  double level(long k) const {
    k = std::max(0L, std::min(k, static_cast<long>(bits.size()) - 1));
    return bits[k] ? amplitude : -amplitude;
  }

  double value(double t) const {
    const double position = (t - launch - lag) / ui;
    const long k = static_cast<long>(std::floor(position));
    const double phase = (position - k) * ui;
    double v = level(k);
    if (phase < ramp / 2)
      v = level(k - 1) + (level(k) - level(k - 1)) * (phase + ramp / 2) / ramp;
    else if (phase > ui - ramp / 2)
      v = level(k) + (level(k + 1) - level(k)) * (phase - ui + ramp / 2) / ramp;
    return v + ripple * std::sin(2 * M_PI * t / (7.3 * ui));
  }

  datcor::Waveform wave() const {
    datcor::Waveform wave;
    wave.names = {"v(out_p)", "v(out_n)"};
    wave.columns.resize(2);
    for (double t = 0; t < 205e-9; t += 1e-12) {
      wave.scale.push_back(t);
      wave.columns[0].push_back(0.6 + value(t) / 2);
      wave.columns[1].push_back(0.6 - value(t) / 2);
    }
    return wave;
  }
};

}  // namespace

TEST_CASE("ideal NRZ eye has the full height and width", "[eye]") {
  Stream stream;
  stream.lag = bin / 2;
  const auto eye = datcor::measure_eye(stream.wave(), "v(out_p)", "v(out_n)", stream.bits, ui, 5e-9, 180e-9, launch);

  REQUIRE_THAT(eye.height_v, WithinAbs(0.4, 1e-6));
  REQUIRE_THAT(eye.width_ui, WithinAbs(1.0, 1e-9));
  REQUIRE_THAT(eye.latency_ui, WithinAbs(0.5 + stream.lag / ui, 1.0 / 128 + 1e-9));
  REQUIRE(eye.slots >= 250);
  REQUIRE(eye.slots <= 263);

  // first whole slot after 5 ns, so the centre lies within half a UI of 5.5 ns
  const double centre_phase = std::remainder(eye.centre_s - launch - stream.lag - ui / 2, ui);
  REQUIRE_THAT(centre_phase, WithinAbs(0.0, bin / 2 + 1e-15));
  REQUIRE(eye.centre_s >= 5e-9 + ui / 2);
  REQUIRE(eye.centre_s < 5e-9 + 1.5 * ui);

  // Bins 2 and 63 lie 1.5 bins inside the boundaries, where the 100 ps ramps
  // have climbed 15.6 ps of their 50 ps half.
  REQUIRE_THAT(eye.opening[2], WithinAbs(0.4 * 1.5 * bin / 50e-12, 1e-3));
  REQUIRE_THAT(eye.opening[63], WithinAbs(0.4 * 1.5 * bin / 50e-12, 1e-3));
  REQUIRE_THAT(eye.opening[30], WithinAbs(0.4, 1e-6));
}

TEST_CASE("a delayed copy gives the same eye, later", "[eye]") {
  Stream stream;
  stream.lag = bin / 2;
  const auto early = datcor::measure_eye(stream.wave(), "v(out_p)", "v(out_n)", stream.bits, ui, 5e-9, 180e-9, launch);
  stream.lag += 3.25 * ui;
  const auto late = datcor::measure_eye(stream.wave(), "v(out_p)", "v(out_n)", stream.bits, ui, 5e-9, 180e-9, launch);

  REQUIRE_THAT(late.height_v, WithinAbs(early.height_v, 1e-6));
  REQUIRE_THAT(late.width_ui, WithinAbs(early.width_ui, 1e-9));
  REQUIRE_THAT(late.latency_ui - early.latency_ui, WithinAbs(3.25, 1.0 / 64 + 1e-9));
}

TEST_CASE("swapped pos and neg close the eye", "[eye]") {
  Stream stream;
  const auto eye = datcor::measure_eye(stream.wave(), "v(out_n)", "v(out_p)", stream.bits, ui, 5e-9, 180e-9, launch);

  REQUIRE(eye.height_v < -0.1);
  REQUIRE(eye.width_ui == 0.0);
}

TEST_CASE("sinusoidal ISI lowers the height by twice its amplitude", "[eye]") {
  Stream stream;
  stream.ramp = 200e-12 / 0.6;
  stream.ripple = 0.05;
  const auto eye = datcor::measure_eye(stream.wave(), "v(out_p)", "v(out_n)", stream.bits, ui, 5e-9, 180e-9, launch);

  // The opening crosses zero where the ramp has climbed the ripple, 41.7 ps from each boundary.
  REQUIRE_THAT(eye.height_v, WithinAbs(0.4 - 2 * 0.05, 2e-3));
  REQUIRE_THAT(eye.width_ui, WithinAbs(1.0 - 2 * (stream.ramp / 2) * (0.05 / 0.2) / ui, 1.5 / 64));
}

TEST_CASE("eye refuses a short window or bad input", "[eye]") {
  Stream stream;
  const auto wave = stream.wave();
  REQUIRE_THROWS_AS(datcor::measure_eye(wave, "v(out_p)", "v(out_n)", stream.bits, ui, 5e-9, 5e-9 + 20 * ui, launch),
                    std::runtime_error);
  REQUIRE_THROWS_AS(datcor::measure_eye(wave, "v(out_p)", "v(out_n)", stream.bits, ui, 5e-9, 300e-9, launch),
                    std::runtime_error);
  REQUIRE_THROWS_AS(datcor::measure_eye(wave, "v(out_p)", "v(in_n)", stream.bits, ui, 5e-9, 180e-9, launch),
                    std::runtime_error);
  REQUIRE_THROWS_AS(datcor::measure_eye(wave, "v(out_p)", "v(out_n)", {}, ui, 5e-9, 180e-9, launch),
                    std::runtime_error);
}
