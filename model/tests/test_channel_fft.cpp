// ============================================================================
// test_channel_fft.cpp  S21 reading and inverse FFT pulse check
// ============================================================================
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include <algorithm>
#include <cmath>
#include <complex>
#include <stdexcept>
#include <string>
#include <vector>

#include "channel_fft.hpp"
#include "wave.hpp"

using Catch::Matchers::WithinAbs;

namespace {

// ----------------------------------------------------------------------------
// First-order RC between matched ports, driven by a one-UI trapezoid
// ----------------------------------------------------------------------------
constexpr double pi = 3.14159265358979323846;
constexpr double tau = 50e-12;
constexpr double amplitude = 0.4;
constexpr double start = 100e-12;
constexpr double ramp = 166.67e-12;
constexpr double flat = 500e-12;

std::string case_file(const std::string& name) { return std::string(CASES_DIR) + "/" + name; }

datcor::Spectrum rc_spectrum(double step_hz, std::size_t points, double gain) {
  datcor::Spectrum s21;
  s21.step_hz = step_hz;
  for (std::size_t k = 0; k < points; ++k) {
    const double omega = 2.0 * pi * k * step_hz;
    s21.values.push_back(gain / std::complex<double>(1.0, omega * tau));
  }
  return s21;
}

double trapezoid(double t) {
  const double fall = start + ramp + flat;
  if (t <= start) return 0.0;
  if (t <= start + ramp) return amplitude * (t - start) / ramp;
  if (t <= fall) return amplitude;
  if (t <= fall + ramp) return amplitude * (1.0 - (t - fall) / ramp);
  return 0.0;
}

double rc_ramp(double t) { return t > 0.0 ? t - tau * (1.0 - std::exp(-t / tau)) : 0.0; }

double rc_trapezoid(double t) {
  const double fall = start + ramp + flat;
  return amplitude / ramp *
         (rc_ramp(t - start) - rc_ramp(t - start - ramp) - rc_ramp(t - fall) +
          rc_ramp(t - fall - ramp));
}

// 1 ps steps over [0, span], as a fine transient would give
datcor::Waveform rc_transient(double span, double shift, double scale) {
  datcor::Waveform wave;
  wave.names = {"pulse_source", "pulse_response"};
  wave.columns.assign(2, {});
  const auto count = static_cast<std::size_t>(std::lround(span / 1e-12));
  for (std::size_t n = 0; n <= count; ++n) {
    const double t = n * 1e-12;
    wave.scale.push_back(t);
    wave.columns[0].push_back(trapezoid(t));
    wave.columns[1].push_back(scale * rc_trapezoid(t - shift));
  }
  return wave;
}

}  // namespace

// ----------------------------------------------------------------------------
// Known answers
// ----------------------------------------------------------------------------
TEST_CASE("RC pulse response matches its closed form", "[channel]") {
  // 10 MHz to 100 GHz, the bench's own grid
  const auto s21 = rc_spectrum(10e6, 10001, 2.0);
  REQUIRE(datcor::fft_length(s21) == 20000);
  REQUIRE_THAT(datcor::fft_time_step(s21), WithinAbs(5e-12, 1e-18));

  std::vector<double> source(datcor::fft_length(s21));
  for (std::size_t n = 0; n < source.size(); ++n) source[n] = trapezoid(n * 5e-12);
  const auto response = datcor::response_from_s21(s21, source);

  double largest = 0.0;
  for (std::size_t n = 0; n < 2000; ++n)
    largest = std::max(largest, std::abs(response[n] - rc_trapezoid(n * 5e-12)));
  REQUIRE(largest < 1e-3 * amplitude);

  const auto check = datcor::check_pulse(s21, rc_transient(10e-9, 0.0, 1.0), "pulse_source",
                                         "pulse_response");
  REQUIRE(check.error_pct_of_peak < 0.1);
  REQUIRE(check.compared_points == 2001);
  REQUIRE_THAT(check.peak, WithinAbs(rc_trapezoid(check.peak_time), 1e-9));
  REQUIRE(check.peak > 0.39);
}

TEST_CASE("scaled, shifted or mirrored responses fail the check", "[channel]") {
  const auto s21 = rc_spectrum(10e6, 10001, 2.0);
  const auto exact = rc_transient(10e-9, 0.0, 1.0);

  // one FFT step late, and 2 % high
  REQUIRE(datcor::check_pulse(s21, rc_transient(10e-9, 5e-12, 1.0), "pulse_source",
                              "pulse_response").error_pct_of_peak > 2.0);
  REQUIRE(datcor::check_pulse(s21, rc_transient(10e-9, 0.0, 1.02), "pulse_source",
                              "pulse_response").error_pct_of_peak > 1.9);

  // S21 taken as V(out) / V(source), without the factor of 2
  REQUIRE(datcor::check_pulse(rc_spectrum(10e6, 10001, 1.0), exact, "pulse_source",
                              "pulse_response").error_pct_of_peak > 45.0);

  // conjugate S21, an anticausal response
  auto mirrored = s21;
  for (auto& value : mirrored.values) value = std::conj(value);
  REQUIRE(datcor::check_pulse(mirrored, exact, "pulse_source", "pulse_response")
              .error_pct_of_peak > 20.0);
}

TEST_CASE("S21 table and insertion loss", "[channel]") {
  const auto ac = datcor::read_wrdata(case_file("channel_ac_rc.txt"));
  const auto s21 = datcor::read_spectrum(ac, "s21_re", "s21_im");

  REQUIRE_THAT(s21.step_hz, WithinAbs(1e9, 1e-3));
  REQUIRE(s21.values.size() == 5);
  REQUIRE_THAT(s21.values[2].imag(), WithinAbs(-0.5, 1e-12));
  REQUIRE_THAT(datcor::insertion_loss_db(s21, 0.0), WithinAbs(0.0, 1e-12));
  REQUIRE_THAT(datcor::insertion_loss_db(s21, 2e9), WithinAbs(3.0103, 1e-4));
  REQUIRE_THAT(datcor::insertion_loss_db(s21, 1.5e9), WithinAbs(1.9299, 1e-4));
  REQUIRE_THAT(datcor::insertion_loss_db(s21, 4e9), WithinAbs(6.9897, 1e-4));
  REQUIRE_THROWS_AS(datcor::insertion_loss_db(s21, 4.1e9), std::runtime_error);
  REQUIRE_THROWS_AS(datcor::insertion_loss_db(s21, -1.0), std::runtime_error);
}

// ----------------------------------------------------------------------------
// Refused inputs
// ----------------------------------------------------------------------------
TEST_CASE("missing, garbled or unusable S21 is refused", "[channel]") {
  REQUIRE_THROWS_AS(datcor::read_wrdata(case_file("channel_ac_missing.txt")), std::runtime_error);
  REQUIRE_THROWS_AS(datcor::read_wrdata(case_file("channel_ac_garbled.txt")), std::runtime_error);

  const auto rc = datcor::read_wrdata(case_file("channel_ac_rc.txt"));
  REQUIRE_THROWS_AS(datcor::read_spectrum(rc, "s21_re", "s21_imag"), std::runtime_error);

  const auto offset = datcor::read_wrdata(case_file("channel_ac_offset.txt"));
  REQUIRE_THROWS_AS(datcor::read_spectrum(offset, "s21_re", "s21_im"), std::runtime_error);

  const auto uneven = datcor::read_wrdata(case_file("channel_ac_log.txt"));
  REQUIRE_THROWS_AS(datcor::read_spectrum(uneven, "s21_re", "s21_im"), std::runtime_error);

  datcor::Spectrum short_grid;
  short_grid.step_hz = 1e9;
  short_grid.values = {1.0, 0.5};
  REQUIRE_THROWS_AS(datcor::fft_length(short_grid), std::runtime_error);
}

TEST_CASE("unusable transients are refused", "[channel]") {
  const auto s21 = datcor::read_spectrum(datcor::read_wrdata(case_file("channel_ac_rc.txt")),
                                         "s21_re", "s21_im");

  // source left high
  const auto open = datcor::read_wrdata(case_file("channel_pulse_open.txt"));
  REQUIRE_THROWS_AS(datcor::check_pulse(s21, open, "pulse_source", "pulse_response"),
                    std::runtime_error);
  REQUIRE_THROWS_AS(datcor::check_pulse(s21, open, "pulse_source", "v(out)"), std::runtime_error);

  // longer than the 1 ns period of a 1 GHz grid
  const auto fine = rc_spectrum(10e6, 10001, 2.0);
  const auto coarse = rc_spectrum(1e9, 5, 2.0);
  REQUIRE_THROWS_AS(datcor::check_pulse(coarse, rc_transient(2e-9, 0.0, 1.0), "pulse_source",
                                        "pulse_response"),
                    std::runtime_error);

  // late start and flat source
  datcor::Waveform late;
  late.names = {"pulse_source", "pulse_response"};
  late.scale = {1e-9, 2e-9, 3e-9};
  late.columns = {{0.0, 0.4, 0.0}, {0.0, 0.2, 0.0}};
  REQUIRE_THROWS_AS(datcor::check_pulse(fine, late, "pulse_source", "pulse_response"),
                    std::runtime_error);

  datcor::Waveform flat_source = late;
  flat_source.scale = {0.0, 1e-9, 2e-9};
  flat_source.columns[0] = {0.1, 0.1, 0.1};
  REQUIRE_THROWS_AS(datcor::check_pulse(fine, flat_source, "pulse_source", "pulse_response"),
                    std::runtime_error);

  // source of the wrong length
  REQUIRE_THROWS_AS(datcor::response_from_s21(fine, std::vector<double>(100, 0.0)),
                    std::runtime_error);
}
