// ============================================================================
// phase_error.cpp  sampling clock edge against the eye centre
// ============================================================================
#include <exception>
#include <iostream>

#include "args.hpp"
#include "clocks.hpp"
#include "wave.hpp"

int main(int argc, char** argv) {
  try {
    const datcor::Args args(argc, argv, {"wave", "clocks", "vth", "centre", "ui"});
    const auto wave = datcor::read_wrdata(args.text("wave"));
    const double error = datcor::phase_error(wave, args.list("clocks"), args.number("vth"), args.number("centre"),
                                             args.number("ui"));

    datcor::print_figure("phase_error_ui", error);
    return 0;
  } catch (const std::exception& error) {
    std::cerr << "phase_error: " << error.what() << '\n';
    return 2;
  }
}
