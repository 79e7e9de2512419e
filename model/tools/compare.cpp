// ============================================================================
// compare.cpp  received half-rate streams against the sent bits
// ============================================================================
#include <exception>
#include <iostream>
#include <stdexcept>

#include "args.hpp"
#include "bits.hpp"

int main(int argc, char** argv) {
  try {
    const datcor::Args args(argc, argv, {"d0", "d1", "sent", "skip", "count"});
    const long long skip = args.integer("skip");
    const long long count = args.integer("count");
    if (skip < 0 || count <= 0) throw std::runtime_error("skip must not be negative and count must be positive");

    const auto result = datcor::compare_bits(datcor::read_bits(args.text("d0")), datcor::read_bits(args.text("d1")),
                                             datcor::read_bits(args.text("sent")), skip, count);

    datcor::print_figure("errors", static_cast<double>(result.errors));
    datcor::print_figure("compared_bits", static_cast<double>(result.compared));
    datcor::print_figure("latency_bits", static_cast<double>(result.latency));
    datcor::print_figure("first_compared_bit_index", static_cast<double>(result.first_index));
    return 0;
  } catch (const std::exception& error) {
    std::cerr << "compare: " << error.what() << '\n';
    return 2;
  }
}
