// ============================================================================
// energy.cpp  supply energy per bit
// ============================================================================
#include <exception>
#include <iostream>

#include "args.hpp"
#include "energy.hpp"
#include "wave.hpp"

int main(int argc, char** argv) {
  try {
    const datcor::Args args(argc, argv, {"wave", "current", "vdd", "from", "to", "bits"});
    const auto wave = datcor::read_wrdata(args.text("wave"));
    const auto energy = datcor::measure_energy(wave, args.text("current"), args.number("vdd"), args.number("from"),
                                               args.number("to"), args.integer("bits"));

    datcor::print_figure("energy_pj_per_bit", energy.pj_per_bit);
    datcor::print_figure("supply_ma", energy.supply_ma);
    return 0;
  } catch (const std::exception& error) {
    std::cerr << "energy: " << error.what() << '\n';
    return 2;
  }
}
