// ============================================================================
// test_state.cpp  initial condition tests
// ============================================================================
#include <catch2/catch_test_macros.hpp>

#include <stdexcept>

#include "state.hpp"

namespace {

datcor::Waveform ring() {
  datcor::Waveform wave;
  wave.names = {"v(ph0)", "v(ph0b)"};
  wave.scale = {0.0, 1e-9, 2e-9};
  wave.columns = {{0.2, 1.0, 1.6}, {1.6, 0.8, 0.2}};
  return wave;
}

}  // namespace

TEST_CASE("node voltages midway between two points", "[state]") {
  const auto lines = datcor::initial_conditions(ring(), 1.5e-9, {"ph0", "ph0b"}, "xlane.xring.");
  REQUIRE(lines == ".ic v(xlane.xring.ph0)=1.3\n.ic v(xlane.xring.ph0b)=0.5\n");

  REQUIRE(datcor::initial_conditions(ring(), 0.25e-9, {"ph0"}, "") == ".ic v(ph0)=0.4\n");
}

TEST_CASE("a time outside the data or a missing node fails", "[state]") {
  REQUIRE_THROWS_AS(datcor::initial_conditions(ring(), 2.5e-9, {"ph0"}, ""), std::runtime_error);
  REQUIRE_THROWS_AS(datcor::initial_conditions(ring(), -1e-12, {"ph0"}, ""), std::runtime_error);
  REQUIRE_THROWS_AS(datcor::initial_conditions(ring(), 1e-9, {"ph1"}, ""), std::runtime_error);
  REQUIRE_THROWS_AS(datcor::initial_conditions(ring(), 1e-9, {}, ""), std::runtime_error);
}
