// ============================================================================
// eye.cpp  differential eye against the sent bits
// ============================================================================
#include <exception>
#include <iostream>

#include "args.hpp"
#include "bits.hpp"
#include "eye.hpp"
#include "wave.hpp"

int main(int argc, char** argv) {
  try {
    const datcor::Args args(argc, argv, {"wave", "pos", "neg", "ui", "from", "to", "bits", "first-bit"});
    const auto wave = datcor::read_wrdata(args.text("wave"));
    const auto bits = datcor::read_bits(args.text("bits"));
    const auto eye = datcor::measure_eye(wave, args.text("pos"), args.text("neg"), bits, args.number("ui"),
                                         args.number("from"), args.number("to"), args.number("first-bit"));

    datcor::print_figure("eye_height_mv", eye.height_v * 1e3);
    datcor::print_figure("eye_width_ui", eye.width_ui);
    datcor::print_figure("eye_centre_s", eye.centre_s);
    datcor::print_figure("latency_ui", eye.latency_ui);
    datcor::print_figure("slots", static_cast<double>(eye.slots));
    return 0;
  } catch (const std::exception& error) {
    std::cerr << "eye: " << error.what() << '\n';
    return 2;
  }
}
