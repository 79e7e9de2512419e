// ============================================================================
// sample_bits.cpp  signals sampled at rising clock crossings
// ============================================================================
#include <exception>
#include <iostream>

#include "args.hpp"
#include "bits.hpp"
#include "wave.hpp"

int main(int argc, char** argv) {
  try {
    const datcor::Args args(argc, argv, {"wave", "clock", "vth", "delay", "from", "signals", "out"});
    const auto wave = datcor::read_wrdata(args.text("wave"));
    const auto samples = datcor::sample_bits(wave, args.text("clock"), args.number("vth"), args.number("delay"),
                                             args.number("from"), args.list("signals"));
    datcor::write_bits(args.text("out"), samples.bits);

    datcor::print_figure("edges", static_cast<double>(samples.edges));
    return 0;
  } catch (const std::exception& error) {
    std::cerr << "sample_bits: " << error.what() << '\n';
    return 2;
  }
}
