// ============================================================================
// channel_fft.hpp  channel pulse response from S21 by inverse FFT
// ============================================================================
#pragma once

#include <complex>
#include <cstddef>
#include <string>
#include <vector>

#include "wave.hpp"

namespace datcor {

// S21 on a uniform grid that starts at 0 Hz. S21 is 2 V(out) / V(source)
// between 50 ohm terminations, so the response is half of S21 times the source.
struct Spectrum {
  double step_hz = 0.0;
  std::vector<std::complex<double>> values;
};

struct PulseCheck {
  double error_pct_of_peak;  // largest difference over the transient, % of its peak
  double error_time;         // where that difference lies
  double peak;               // response peak (signed) and its time
  double peak_time;
  double time_step;          // FFT time step
  std::size_t compared_points;
};

// Throws unless the scale starts at 0 Hz and is uniform to 1e-6 of a step.
Spectrum read_spectrum(const Waveform& ac, const std::string& real_name,
                       const std::string& imag_name);

double insertion_loss_db(const Spectrum& s21, double frequency);

// Period of the inverse FFT is 1 / step_hz, sampled at 2 (points - 1).
std::size_t fft_length(const Spectrum& s21);
double fft_time_step(const Spectrum& s21);

// source holds fft_length() samples, one per fft_time_step().
std::vector<double> response_from_s21(const Spectrum& s21, const std::vector<double>& source);

// The transient must start at 0, end within one FFT period, and its source
// must return to its starting level.
PulseCheck check_pulse(const Spectrum& s21, const Waveform& transient,
                       const std::string& source_name, const std::string& response_name);

}  // namespace datcor
