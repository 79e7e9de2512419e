// ============================================================================
// channel_check.cpp  route pulse response against inverse FFT of S21
// ============================================================================
#include <exception>
#include <iostream>

#include "args.hpp"
#include "channel_fft.hpp"
#include "wave.hpp"

int main(int argc, char** argv) {
  try {
    const datcor::Args args(argc, argv, {"ac", "pulse", "source", "response"});
    const auto ac = datcor::read_wrdata(args.text("ac"));
    const auto pulse = datcor::read_wrdata(args.text("pulse"));
    const auto s21 = datcor::read_spectrum(ac, "s21_re", "s21_im");

    const auto check = datcor::check_pulse(
        s21, pulse, args.has("source") ? args.text("source") : "pulse_source",
        args.has("response") ? args.text("response") : "pulse_response");

    datcor::print_figure("pulse_error_pct_of_peak", check.error_pct_of_peak);
    datcor::print_figure("pulse_error_time_ns", check.error_time * 1e9);
    datcor::print_figure("pulse_peak_v", check.peak);
    datcor::print_figure("pulse_peak_time_ns", check.peak_time * 1e9);
    datcor::print_figure("fft_time_step_ps", check.time_step * 1e12);
    datcor::print_figure("compared_points", static_cast<double>(check.compared_points));
    return 0;
  } catch (const std::exception& error) {
    std::cerr << "channel_check: " << error.what() << "\n";
    return 2;
  }
}
