// ============================================================================
// channel_fft.cpp  channel pulse response from S21 by inverse FFT
// ============================================================================
#include "channel_fft.hpp"

#include <fftw3.h>

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>

namespace datcor {

// ----------------------------------------------------------------------------
// Spectrum
// ----------------------------------------------------------------------------
Spectrum read_spectrum(const Waveform& ac, const std::string& real_name,
                       const std::string& imag_name) {
  const auto& real = ac.column(real_name);
  const auto& imag = ac.column(imag_name);
  const auto& frequency = ac.scale;
  if (frequency.size() < 3) throw std::runtime_error("S21 needs at least three frequencies");

  // grid check
  const double step = (frequency.back() - frequency.front()) / (frequency.size() - 1);
  if (!(step > 0.0)) throw std::runtime_error("S21 frequency step is not positive");
  for (std::size_t k = 0; k < frequency.size(); ++k) {
    if (std::abs(frequency[k] - k * step) > 1e-3 * step) {
      std::ostringstream message;
      message << "S21 grid is not uniform from 0 Hz: point " << k << " lies at " << frequency[k]
              << " Hz, expected " << k * step << " Hz";
      throw std::runtime_error(message.str());
    }
  }

  Spectrum s21;
  s21.step_hz = step;
  s21.values.reserve(frequency.size());
  for (std::size_t k = 0; k < frequency.size(); ++k) s21.values.emplace_back(real[k], imag[k]);
  return s21;
}

double insertion_loss_db(const Spectrum& s21, double frequency) {
  const double position = frequency / s21.step_hz;
  if (!(position >= 0.0 && position <= s21.values.size() - 1.0)) {
    std::ostringstream message;
    message << "frequency " << frequency << " Hz lies outside the S21 grid";
    throw std::runtime_error(message.str());
  }

  const std::size_t lower = std::min<std::size_t>(static_cast<std::size_t>(position),
                                                  s21.values.size() - 2);
  const double fraction = position - lower;
  const double magnitude = (1.0 - fraction) * std::abs(s21.values[lower]) +
                           fraction * std::abs(s21.values[lower + 1]);
  if (!(magnitude > 0.0)) throw std::runtime_error("S21 is zero, the loss is unbounded");
  return -20.0 * std::log10(magnitude);
}

std::size_t fft_length(const Spectrum& s21) {
  if (s21.values.size() < 3) throw std::runtime_error("S21 needs at least three frequencies");
  return 2 * (s21.values.size() - 1);
}

double fft_time_step(const Spectrum& s21) {
  return 1.0 / (fft_length(s21) * s21.step_hz);
}

// ----------------------------------------------------------------------------
// Inverse FFT of S21 times the source spectrum
// ----------------------------------------------------------------------------
std::vector<double> response_from_s21(const Spectrum& s21, const std::vector<double>& source) {
  const std::size_t length = fft_length(s21);
  if (source.size() != length) {
    std::ostringstream message;
    message << "source holds " << source.size() << " samples, the FFT needs " << length;
    throw std::runtime_error(message.str());
  }

  std::vector<double> time(source);
  std::vector<std::complex<double>> spectrum(length / 2 + 1);
  auto* bins = reinterpret_cast<fftw_complex*>(spectrum.data());
  const int size = static_cast<int>(length);

  fftw_plan forward = fftw_plan_dft_r2c_1d(size, time.data(), bins, FFTW_ESTIMATE);
  fftw_execute(forward);
  fftw_destroy_plan(forward);

  // S21 counts the doubled source of a matched port, so half of it is applied
  for (std::size_t k = 0; k < spectrum.size(); ++k) spectrum[k] *= 0.5 * s21.values[k];

  fftw_plan inverse = fftw_plan_dft_c2r_1d(size, bins, time.data(), FFTW_ESTIMATE);
  fftw_execute(inverse);
  fftw_destroy_plan(inverse);

  for (double& value : time) value /= static_cast<double>(length);
  return time;
}

// ----------------------------------------------------------------------------
// Transient against prediction
// ----------------------------------------------------------------------------
PulseCheck check_pulse(const Spectrum& s21, const Waveform& transient,
                       const std::string& source_name, const std::string& response_name) {
  const auto& time = transient.scale;
  const auto& source = transient.column(source_name);
  const auto& response = transient.column(response_name);
  const std::size_t length = fft_length(s21);
  const double step = fft_time_step(s21);
  const double period = length * step;

  // window checks
  if (time.size() < 2) throw std::runtime_error("transient holds fewer than two points");
  if (std::abs(time.front()) > 1e-3 * step)
    throw std::runtime_error("transient does not start at time 0");
  if (!(time.back() < period)) {
    std::ostringstream message;
    message << "transient of " << time.back() << " s is not shorter than the FFT period of "
            << period << " s, so the S21 step must shrink";
    throw std::runtime_error(message.str());
  }

  // A source left away from its start would wrap round the period as a step.
  const auto [low, high] = std::minmax_element(source.begin(), source.end());
  const double swing = *high - *low;
  if (!(swing > 0.0)) throw std::runtime_error("source is flat");
  if (std::abs(source.back() - source.front()) > 1e-3 * swing)
    throw std::runtime_error("source does not return to its starting level");

  std::vector<double> sampled(length, source.back());
  const std::size_t compared = static_cast<std::size_t>(std::floor(time.back() / step)) + 1;
  for (std::size_t n = 0; n < compared; ++n) sampled[n] = interpolate(time, source, n * step);

  const auto predicted = response_from_s21(s21, sampled);

  // compare on the FFT grid
  PulseCheck check{};
  check.time_step = step;
  check.compared_points = compared;
  double largest_error = -1.0;
  for (std::size_t n = 0; n < compared; ++n) {
    const double measured = interpolate(time, response, n * step);
    const double error = std::abs(predicted[n] - measured);
    if (error > largest_error) {
      largest_error = error;
      check.error_time = n * step;
    }
    if (std::abs(measured) > std::abs(check.peak)) {
      check.peak = measured;
      check.peak_time = n * step;
    }
  }

  if (!(std::abs(check.peak) > 0.0)) throw std::runtime_error("response is zero throughout");
  check.error_pct_of_peak = 100.0 * largest_error / std::abs(check.peak);
  return check;
}

}  // namespace datcor
