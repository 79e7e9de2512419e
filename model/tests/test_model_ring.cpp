// ============================================================================
// test_model_ring.cpp  ring table, phase and detector tests
// ============================================================================
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <vector>

#include "detector.hpp"
#include "params.hpp"
#include "ring.hpp"

using Catch::Matchers::WithinAbs;
using Catch::Matchers::WithinRel;

namespace {

// Fine raises band 0 and lowers band 10, so neighbours differ both ways.
datcor::Params table_params() {
  datcor::Params p;
  p.bands = {0, 10};
  p.fines = {0, 100};
  p.freq_hz = {{700e6, 720e6}, {800e6, 760e6}};
  p.integ_codes = {0, 32, 63};
  p.integ_ratio = {0.99, 1.0, 1.02};
  return p;
}

}  // namespace

TEST_CASE("ring table interpolates in band and fine", "[model][ring]") {
  const datcor::Params p = table_params();
  const datcor::RingTable table(p);
  CHECK_THAT(table.frequency(0, 0), WithinRel(700e6, 1e-12));
  CHECK_THAT(table.frequency(10, 100), WithinRel(760e6, 1e-12));
  CHECK_THAT(table.frequency(5, 50), WithinRel(745e6, 1e-12));
  CHECK_THAT(table.frequency(2, 25), WithinRel(722e6, 1e-12));
  CHECK_THAT(table.frequency(8, 75), WithinRel(0.2 * 715e6 + 0.8 * 770e6, 1e-12));

  // beyond the table along the end segments
  CHECK_THAT(table.frequency(0, 150), WithinRel(730e6, 1e-12));
  CHECK_THAT(table.frequency(12, 0), WithinRel(820e6, 1e-12));
}

TEST_CASE("bend reading follows a cubic over fine", "[model][ring]") {
  // f = 700 MHz + 0.5 MHz a code - 2 kHz a code^2 + 5 Hz a code^3
  const auto cubic = [](double x) { return 700e6 + 0.5e6 * x - 2e3 * x * x + 5.0 * x * x * x; };
  const std::vector<int> codes = {0, 85, 170, 255};
  std::vector<double> values;
  for (int code : codes) values.push_back(cubic(code));
  for (double code : {0.0, 42.0, 127.0, 200.0, 212.0, 255.0})
    CHECK_THAT(datcor::interpolate_bend(codes, values, code), WithinRel(cubic(code), 1e-12));

  // three codes make a parabola, two a line, one a constant
  CHECK_THAT(datcor::interpolate_bend({0, 100, 200}, {4.0, 1.0, 4.0}, 50), WithinRel(1.0 + 3.0 * 0.25, 1e-12));
  CHECK_THAT(datcor::interpolate_bend({0, 100}, {700e6, 720e6}, 25), WithinRel(705e6, 1e-12));
  CHECK_THAT(datcor::interpolate_bend({40}, {7e8}, 200), WithinRel(7e8, 1e-12));
  CHECK_THROWS(datcor::interpolate_bend({0, 100}, {1.0}, 50));
  CHECK_THROWS(datcor::interpolate_bend({}, {}, 50));
}

TEST_CASE("bend reading over many codes stays local", "[model][ring]") {
  // A step in the last point must leave codes below the third point alone,
  // because only the four points around the code take part.
  const std::vector<int> codes = {0, 10, 20, 30, 40, 50};
  const std::vector<double> line = {0, 10, 20, 30, 40, 50};
  std::vector<double> stepped = line;
  stepped.back() = 500;
  CHECK_THAT(datcor::interpolate_bend(codes, stepped, 15), WithinRel(15.0, 1e-12));
  CHECK_THAT(datcor::interpolate_bend(codes, stepped, 25), WithinRel(25.0, 1e-12));
  CHECK(datcor::interpolate_bend(codes, stepped, 45) > 60);
  CHECK_THAT(datcor::interpolate_bend(codes, line, 45), WithinRel(45.0, 1e-12));
}

TEST_CASE("ring table never reads across a band step", "[model][ring]") {
  // Bands 0, 4 and 7 follow one parabola and bands 8, 11 and 15 another,
  // 10% higher, as when a DAC weight steps at band 8.
  const auto lower = [](double band) { return 700e6 + 4e6 * band + 0.2e6 * band * band; };
  const auto upper = [](double band) { return 1.1 * (700e6 + 4e6 * band + 0.2e6 * band * band); };
  datcor::Params p;
  p.bands = {0, 4, 7, 8, 11, 15};
  p.band_steps = {8};
  p.fines = {0, 255};
  for (int band : p.bands) {
    const double base = band < 8 ? lower(band) : upper(band);
    p.freq_hz.push_back({base, 1.02 * base});
  }
  p.integ_codes = {32, 63};
  p.integ_ratio = {1.0, 1.01};
  const datcor::RingTable table(p);
  for (int band : {1, 5, 6, 7})
    CHECK_THAT(table.frequency(band, 0), WithinRel(lower(band), 1e-12));
  for (int band : {8, 9, 13, 14})
    CHECK_THAT(table.frequency(band, 0), WithinRel(upper(band), 1e-12));
  CHECK_THAT(table.lookup(5, 255, 32), WithinRel(1.02 * lower(5), 1e-12));

  // read as one segment, band 6 mixes in the upper parabola
  p.band_steps.clear();
  const datcor::RingTable joined(p);
  CHECK(std::fabs(joined.frequency(6, 0) / lower(6) - 1) > 0.01);
}

TEST_CASE("a partial ring table reads its points and refuses other bands", "[model][ring]") {
  // one grid band, as the lane bench writes it, and the band search's path
  datcor::Params p = table_params();
  p.bands = {13};
  p.fines = {0, 128, 255};
  p.freq_hz = {{730e6, 750e6, 772e6}};
  p.ring_points = {{16, 100, 781e6}, {8, 100, 702e6}, {12, 100, 736e6}, {14, 100, 759e6}, {13, 100, 747e6}};
  const datcor::RingTable table(p);

  CHECK_THAT(table.lookup(16, 100, 32), WithinRel(781e6, 1e-12));
  CHECK_THAT(table.lookup(8, 100, 32), WithinRel(702e6, 1e-12));
  CHECK_THAT(table.lookup(13, 100, 32), WithinRel(747e6, 1e-12));
  CHECK_THAT(table.lookup(13, 128, 32), WithinRel(750e6, 1e-12));
  CHECK_THAT(table.lookup(13, 255, 63), WithinRel(772e6 * 1.02, 1e-12));
  CHECK_THAT(table.frequency(13, 64), WithinRel(datcor::interpolate_bend(p.fines, p.freq_hz[0], 64), 1e-12));

  // a band off the grid and off the path has no frequency
  CHECK_THROWS_WITH(table.lookup(16, 101, 32), Catch::Matchers::ContainsSubstring("band 16 and fine 101"));
  CHECK_THROWS_WITH(table.lookup(12, 128, 32), Catch::Matchers::ContainsSubstring("band 12 and fine 128"));
  CHECK_THROWS(table.frequency(31, 0));

  // a band between two grid bands is not held either
  p.bands = {13, 15};
  p.freq_hz = {{730e6, 750e6, 772e6}, {750e6, 770e6, 792e6}};
  const datcor::RingTable apart(p);
  CHECK_THAT(apart.lookup(15, 128, 32), WithinRel(770e6, 1e-12));
  CHECK_THAT(apart.lookup(13, 128, 32), WithinRel(750e6, 1e-12));
  CHECK_THROWS(apart.lookup(14, 128, 32));

  // without points the same grid reads every band
  p.ring_points.clear();
  const datcor::RingTable whole(p);
  CHECK_THAT(whole.lookup(14, 128, 32), WithinRel(760e6, 1e-12));
}

TEST_CASE("integ ratio interpolates and scales the lookup", "[model][ring]") {
  const datcor::Params p = table_params();
  const datcor::RingTable table(p);
  CHECK_THAT(table.integ_ratio(16), WithinRel(0.995, 1e-12));
  CHECK_THAT(table.integ_ratio(48), WithinRel(1.0 + 0.02 * 16 / 31, 1e-12));
  CHECK_THAT(table.lookup(5, 50, 16), WithinRel(745e6 * 0.995, 1e-12));
  CHECK_THAT(table.lookup(5, 50, 32), WithinRel(745e6, 1e-12));
}

TEST_CASE("ring phase integrates frequency over time", "[model][ring]") {
  datcor::RingPhase phase(0.25, 0.0);
  phase.set_frequency(0.0, 750e6);
  phase.advance(1e-6);
  CHECK_THAT(phase.phase(), WithinAbs(750.25, 1e-6));

  phase.set_frequency(1e-6, 760e6);
  phase.advance(1.5e-6);
  CHECK_THAT(phase.phase(), WithinAbs(750.25 + 380, 1e-6));
  CHECK_THAT(phase.time_of(0, phase.fraction() + 2), WithinAbs(1.5e-6 + 2 / 760e6, 1e-15));
}

TEST_CASE("Alexander detector votes up for late clocks and dn for early", "[model][detector]") {
  using datcor::Drive;
  // d0 to d1 rising: e0 already high means the edge passed before it
  CHECK(datcor::alexander(0, 1, 1, 1, 1) == Drive::up);
  CHECK(datcor::alexander(0, 0, 1, 1, 1) == Drive::dn);
  // d1 to next d0 falling, second vote
  CHECK(datcor::alexander(1, 1, 1, 0, 0) == Drive::up);
  CHECK(datcor::alexander(1, 1, 1, 1, 0) == Drive::dn);
  // no transition, or a glitch on the edge sample alone
  CHECK(datcor::alexander(1, 1, 1, 1, 1) == Drive::none);
  CHECK(datcor::alexander(0, 1, 0, 0, 0) == Drive::none);
  // conflicting votes in one period
  CHECK(datcor::alexander(0, 1, 1, 1, 0) == Drive::none);
  // both late
  CHECK(datcor::alexander(0, 1, 1, 0, 0) == Drive::up);
}

TEST_CASE("vote halves combine late and early over the period", "[model][detector]") {
  using datcor::Drive;
  const datcor::HalfVote late = datcor::half_vote(0, 1, 1);
  const datcor::HalfVote early = datcor::half_vote(0, 0, 1);
  const datcor::HalfVote quiet = datcor::half_vote(1, 1, 1);
  CHECK(late.late);
  CHECK_FALSE(late.early);
  CHECK(early.early);
  CHECK_FALSE(early.late);
  CHECK(datcor::combine(late, quiet) == Drive::up);
  CHECK(datcor::combine(quiet, late) == Drive::up);
  CHECK(datcor::combine(quiet, early) == Drive::dn);
  CHECK(datcor::combine(early, late) == Drive::none);
  CHECK(datcor::combine(quiet, quiet) == Drive::none);
}
