// ============================================================================
// state_at.cpp  node voltages at a time as .ic lines
// ============================================================================
#include <exception>
#include <fstream>
#include <iostream>
#include <stdexcept>

#include "args.hpp"
#include "state.hpp"
#include "wave.hpp"

int main(int argc, char** argv) {
  try {
    const datcor::Args args(argc, argv, {"wave", "time", "nodes", "prefix", "out"});
    const auto wave = datcor::read_wrdata(args.text("wave"));
    const auto nodes = args.list("nodes");
    const std::string lines = datcor::initial_conditions(wave, args.number("time"), nodes, args.text("prefix"));

    std::ofstream out(args.text("out"));
    out << lines;
    if (!out) throw std::runtime_error("cannot write " + args.text("out"));

    datcor::print_figure("nodes", static_cast<double>(nodes.size()));
    return 0;
  } catch (const std::exception& error) {
    std::cerr << "state_at: " << error.what() << '\n';
    return 2;
  }
}
