// ============================================================================
// pick_code.cpp  ring code nearest a target frequency
// ============================================================================
#include <exception>
#include <iostream>
#include <stdexcept>

#include "args.hpp"
#include "codes.hpp"

int main(int argc, char** argv) {
  try {
    const datcor::Args args(argc, argv, {"table", "target", "band", "fine"});
    const auto points = datcor::read_code_table(args.text("table"));

    // Lookup of a given code
    if (args.has("band") || args.has("fine")) {
      if (args.has("target")) throw std::runtime_error("give either --target or --band and --fine");
      const auto& point = datcor::find_code(points, static_cast<int>(args.integer("band")),
                                            static_cast<int>(args.integer("fine")));
      datcor::print_figure("freq_hz", point.freq_hz);
      return 0;
    }

    // Nearest to the target
    const double target = args.number("target");
    const auto& point = datcor::nearest_code(points, target);
    datcor::print_figure("band", point.band);
    datcor::print_figure("fine", point.fine);
    datcor::print_figure("freq_hz", point.freq_hz);
    datcor::print_figure("error_pct", 100.0 * (point.freq_hz - target) / target);
    return 0;
  } catch (const std::exception& error) {
    std::cerr << "pick_code: " << error.what() << '\n';
    return 2;
  }
}
