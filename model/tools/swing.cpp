// ============================================================================
// swing.cpp  differential peak-to-peak swing of two waveforms
// ============================================================================
#include <exception>
#include <iostream>

#include "args.hpp"
#include "swing.hpp"
#include "wave.hpp"

int main(int argc, char** argv) {
  try {
    const datcor::Args args(argc, argv, {"wave", "pos", "neg", "from", "to"});
    const auto wave = datcor::read_wrdata(args.text("wave"));
    const auto swing = datcor::measure_swing(wave, args.text("pos"), args.text("neg"),
                                             args.number("from"), args.number("to"));
    datcor::print_figure("swing_mvppd", swing.peak_to_peak_mv);
    datcor::print_figure("max_mv", swing.max_mv);
    datcor::print_figure("min_mv", swing.min_mv);
    return 0;
  } catch (const std::exception& error) {
    std::cerr << "swing: " << error.what() << "\n";
    return 2;
  }
}
