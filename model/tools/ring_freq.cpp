// ============================================================================
// ring_freq.cpp  free-running ring frequency
// ============================================================================
#include <exception>
#include <iostream>

#include "args.hpp"
#include "clocks.hpp"
#include "wave.hpp"

int main(int argc, char** argv) {
  try {
    const datcor::Args args(argc, argv, {"wave", "name", "vth", "from", "min-periods"});
    const auto wave = datcor::read_wrdata(args.text("wave"));
    const auto ring = datcor::measure_ring(wave, args.text("name"), args.number("vth"), args.number("from"),
                                           static_cast<std::size_t>(args.number("min-periods", 10)));

    datcor::print_figure("frequency_mhz", ring.frequency_mhz);
    datcor::print_figure("periods", static_cast<double>(ring.periods));
    return 0;
  } catch (const std::exception& error) {
    std::cerr << "ring_freq: " << error.what() << '\n';
    return 2;
  }
}
