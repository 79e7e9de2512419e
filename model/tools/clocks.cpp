// ============================================================================
// clocks.cpp  ring clock frequency, quadrature and duty
// ============================================================================
#include <exception>
#include <iostream>

#include "args.hpp"
#include "clocks.hpp"
#include "wave.hpp"

int main(int argc, char** argv) {
  try {
    const datcor::Args args(argc, argv, {"wave", "names", "vth", "from", "to"});
    const auto wave = datcor::read_wrdata(args.text("wave"));
    const auto clocks = datcor::measure_clocks(wave, args.list("names"), args.number("vth"), args.number("from"),
                                               args.number("to"));

    datcor::print_figure("frequency_mhz", clocks.frequency_mhz);
    datcor::print_figure("quadrature_error_ui", clocks.quadrature_error_ui);
    datcor::print_figure("duty_pct", clocks.duty_pct);
    datcor::print_figure("ck0_first_rise_s", clocks.ck0_first_rise_s);
    return 0;
  } catch (const std::exception& error) {
    std::cerr << "clocks: " << error.what() << '\n';
    return 2;
  }
}
