// ============================================================================
// prbs_pwl.cpp  PRBS bit list and differential PWL source
// ============================================================================
#include <exception>
#include <fstream>
#include <iostream>
#include <stdexcept>

#include "args.hpp"
#include "bits.hpp"
#include "prbs.hpp"

int main(int argc, char** argv) {
  try {
    const datcor::Args args(argc, argv,
                            {"order", "seed", "bits", "ui", "edge", "vppd", "vcm", "delay", "out-bits", "out-pwl"});
    const long long seed = args.integer("seed");
    const long long count = args.integer("bits");
    if (seed <= 0 || count <= 0) throw std::runtime_error("seed and bits must be positive");

    const auto bits = datcor::prbs_bits(static_cast<int>(args.integer("order")), seed, count);
    datcor::PwlSource source;
    source.ui = args.number("ui");
    source.edge = args.number("edge");
    source.vppd = args.number("vppd");
    source.vcm = args.number("vcm");
    source.delay = args.number("delay");
    const std::string lines = datcor::pwl_lines(bits, source);

    datcor::write_bits(args.text("out-bits"), bits);
    std::ofstream pwl(args.text("out-pwl"));
    pwl << lines;
    if (!pwl) throw std::runtime_error("cannot write " + args.text("out-pwl"));

    datcor::print_figure("bits", static_cast<double>(bits.size()));
    datcor::print_figure("first_bit_s", source.delay);
    return 0;
  } catch (const std::exception& error) {
    std::cerr << "prbs_pwl: " << error.what() << '\n';
    return 2;
  }
}
