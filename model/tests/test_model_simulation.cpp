// ============================================================================
// test_model_simulation.cpp  lane model tests, with and without the logic
// ============================================================================
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <fstream>
#include <memory>
#include <random>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "modes.hpp"
#include "params.hpp"
#include "prbs.hpp"
#include "simulation.hpp"

using Catch::Matchers::WithinAbs;
using Catch::Matchers::WithinRel;

namespace {

const datcor::Params& nominal() {
  static const datcor::Params params = datcor::load_params(std::string(CASES_DIR) + "/model_nominal.json");
  return params;
}

// Held codes near the data rate, the table scaled to put the ring at ratio
// times the data rate's half.
struct HeldLane {
  datcor::HeldCodes* codes;
  std::unique_ptr<datcor::Simulation> lane;
};

// The nominal file with both halves of the detector at their mean latency,
// so each period's two halves act together.
const datcor::Params& same_latency() {
  static const datcor::Params params = [] {
    datcor::Params p = nominal();
    p.bbpd_latency_e0 = p.bbpd_latency_e1 = (p.bbpd_latency_e0 + p.bbpd_latency_e1) / 2;
    return p;
  }();
  return params;
}

HeldLane held_lane(double ratio, bool pd_en, double start_phase = 0.37, const datcor::Params& p = nominal()) {
  auto logic = std::make_unique<datcor::HeldCodes>();
  logic->held.band = 18;
  logic->held.fine = 40;
  logic->held.integ = 32;
  logic->held.pd_en = pd_en;
  datcor::HeldCodes* codes = logic.get();
  datcor::SimOptions options;
  options.start_phase = start_phase;
  auto lane = std::make_unique<datcor::Simulation>(p, std::move(logic), options);
  const double target = 8 * p.reference_hz;
  lane->set_table_scale(ratio * target / datcor::RingTable(p).lookup(18, 40, 32));
  return {codes, std::move(lane)};
}

}  // namespace

// ----------------------------------------------------------------------------
// Error counter
// ----------------------------------------------------------------------------
TEST_CASE("error counter finds the latency and counts flips and slips", "[model][errors]") {
  datcor::SentHistory sent;
  const auto bits = datcor::prbs_bits(15, 0x1ACE, 6000);
  for (int bit : bits) sent.push(bit);

  // received from sent index 100 on, estimated 9 bits late
  datcor::ErrorCounter clean(40, 8);
  for (int i = 0; i < 2000; ++i) clean.receive(bits[100 + i], 109 + i, sent);
  CHECK(clean.aligned());
  CHECK(clean.errors == 0);
  CHECK(clean.compared == 2000);

  datcor::ErrorCounter flipped(40, 8);
  for (int i = 0; i < 2000; ++i) flipped.receive(bits[100 + i] ^ (i == 1500 ? 1 : 0), 109 + i, sent);
  CHECK(flipped.errors == 1);

  // one bit dropped at 1000 leaves every later bit at the wrong latency
  datcor::ErrorCounter slipped(40, 8);
  for (int i = 0; i < 2000; ++i) slipped.receive(bits[100 + i + (i >= 1000 ? 1 : 0)], 109 + i, sent);
  CHECK(slipped.errors > 300);

  // noise never aligns, and every bit it holds counts as an error
  datcor::ErrorCounter noise(40, 8);
  std::mt19937 random(3);
  for (int i = 0; i < 2000; ++i) noise.receive(static_cast<int>(random() & 1), 109 + i, sent);
  CHECK_FALSE(noise.aligned());
  CHECK(noise.errors == noise.compared);
  CHECK(noise.compared > 1500);
}

// ----------------------------------------------------------------------------
// Ring and detector in the lane, held codes
// ----------------------------------------------------------------------------
TEST_CASE("ring phase follows the scaled table with the detector off", "[model][lane]") {
  auto [codes, lane] = held_lane(1.0, false);
  const double expected = datcor::RingTable(nominal()).lookup(18, 40, 32) * lane->table_scale();
  CHECK_THAT(lane->ring_frequency(), WithinRel(expected, 1e-12));
  const double start = lane->ring_phase();
  lane->run_for(2e-6);
  CHECK_THAT(lane->ring_phase() - start, WithinAbs(expected * 2e-6, 1e-6));

  // a ramp of the table ends on its target
  const double scale = lane->table_scale();
  lane->ramp_table_scale(scale * 1.01, 1e-6);
  lane->run_for(1.1e-6);
  CHECK_THAT(lane->table_scale(), WithinRel(scale * 1.01, 1e-12));
  CHECK_THAT(lane->ring_frequency(), WithinRel(expected * 1.01, 1e-12));
}

TEST_CASE("detector votes dn for an early clock and up for a late one", "[model][lane]") {
  const datcor::Params& p = nominal();
  const datcor::SummerEye eye = datcor::summer_eye(p, 16);
  const double period = 2 * p.ui;
  const double centre = -(eye.centre_s - p.aperture) / period;
  const double centred = centre - std::floor(centre);

  // 0.2 UI early is a larger start phase
  for (auto [shift, early] : {std::pair{0.1, true}, std::pair{-0.1, false}}) {
    auto [codes, lane] = held_lane(1.0, false, centred + shift + 1.0);
    lane->run_bits(4000);
    if (early) {
      CHECK(lane->votes_dn() > 1000);
      CHECK(lane->votes_up() < lane->votes_dn() / 20);
    } else {
      CHECK(lane->votes_up() > 1000);
      CHECK(lane->votes_dn() < lane->votes_up() / 20);
    }
  }
}

TEST_CASE("each detector half drives the ring after its own latency", "[model][lane]") {
  const datcor::Params& nominal_params = nominal();
  const datcor::SummerEye eye = datcor::summer_eye(nominal_params, 16);
  const double period = 2 * nominal_params.ui;
  const double centre = -(eye.centre_s - nominal_params.aperture) / period;
  const double late = centre - std::floor(centre) - 0.1 + 1.0;

  // Five ones after silence, the first on D0. Its rising edge is an e1 half
  // vote, taken with that D0, and its falling edge an e0 half vote, taken
  // three ck0 periods later with the D0 after it. Both are late, so up.
  const std::uint64_t first = 400;
  auto up_spans = [&](double e0, double e1) {
    datcor::Params p = nominal_params;
    p.bbpd_latency_e0 = e0;
    p.bbpd_latency_e1 = e1;
    auto [codes, lane] = held_lane(1.0, false, late, p);
    lane->set_pattern(datcor::SourceMode::silent);
    for (std::uint64_t bit = first; bit < first + 5; ++bit) lane->inject_error(bit);
    lane->run_for(first * p.ui - 10e-9);
    REQUIRE(lane->drive() == datcor::Drive::none);

    std::vector<std::pair<double, double>> spans;
    bool any_dn = false;
    const double step = 1e-12;
    const double end = first * p.ui + 15e-9;
    while (lane->time() < end) {
      const bool was_up = lane->drive() == datcor::Drive::up;
      lane->run_for(step);
      const bool up = lane->drive() == datcor::Drive::up;
      any_dn = any_dn || lane->drive() == datcor::Drive::dn;
      if (up && !was_up) spans.push_back({lane->time(), 0.0});
      if (!up && was_up) spans.back().second = lane->time();
    }
    CHECK_FALSE(any_dn);
    return spans;
  };

  const auto at_once = up_spans(0.0, 0.0);
  REQUIRE(at_once.size() == 2);
  CHECK_THAT(at_once[1].first - at_once[0].first, WithinAbs(3 * period, 2e-12));
  const double e1_edge = at_once[0].first;
  const double e0_edge = at_once[1].first;

  for (auto [e0, e1] : {std::pair{0.4e-9, 1.1e-9}, std::pair{1.1e-9, 0.4e-9}}) {
    const auto spans = up_spans(e0, e1);
    REQUIRE(spans.size() == 2);
    CHECK_THAT(spans[0].first - e1_edge, WithinAbs(e1, 2e-12));
    CHECK_THAT(spans[1].first - e0_edge, WithinAbs(e0, 2e-12));
    for (const auto& [start, stop] : spans) CHECK_THAT(stop - start, WithinAbs(period, 2e-12));
  }
}

TEST_CASE("detector pulls a ring 0.3% off in and holds it error-free", "[model][lane]") {
  for (auto [ratio, params] : {std::pair{1.003, &nominal()}, std::pair{0.997, &nominal()},
                               std::pair{1.003, &same_latency()}, std::pair{0.997, &same_latency()}}) {
    auto [codes, lane] = held_lane(ratio, true, 0.37, *params);
    lane->run_bits(3000);
    lane->count_from(datcor::CountFrom::samplers);
    lane->run_bits(30000);
    CHECK(lane->errors().errors == 0);
    CHECK(lane->errors().compared > 29000);
    if (ratio > 1)
      CHECK(lane->votes_dn() > lane->votes_up());
    else
      CHECK(lane->votes_up() > lane->votes_dn());
  }

  // the same ring with the detector held off slips and makes errors
  auto [codes, lane] = held_lane(1.003, false);
  lane->run_bits(3000);
  lane->count_from(datcor::CountFrom::samplers);
  lane->run_bits(30000);
  CHECK(lane->errors().errors > 1000);
}

TEST_CASE("each injected bit error counts exactly once", "[model][lane]") {
  auto [codes, lane] = held_lane(1.0, true);
  lane->run_bits(3000);
  lane->count_from(datcor::CountFrom::samplers);
  const std::uint64_t at = lane->bits_sent() + 5000;
  lane->inject_error(at);
  lane->run_bits(10000);
  CHECK(lane->errors().errors == 1);
  lane->inject_error(lane->bits_sent() + 3001);
  lane->inject_error(lane->bits_sent() + 3000);
  lane->run_bits(10000);
  CHECK(lane->errors().errors == 3);
  CHECK(lane->errors().compared > 19000);
  CHECK_THROWS(lane->inject_error(at));
}

// ----------------------------------------------------------------------------
// Around the logic
// ----------------------------------------------------------------------------
TEST_CASE("lane locks from reset around the logic and tracks", "[model][logic]") {
  REQUIRE(datcor::verilated_logic_built());
  const datcor::Params& p = nominal();
  datcor::LaneSetup setup;
  setup.ppm = 300;
  setup.rj_ui_rms = 0.02;
  auto lane = datcor::make_lane(p, setup, 1.0);
  CHECK_FALSE(lane->outputs().lock);
  const datcor::LockResult lock = datcor::run_to_lock(*lane, 150e-6);
  REQUIRE(lock.locked);
  CHECK(lock.time_us < 100);
  CHECK_FALSE(lock.timeout);
  CHECK(lane->outputs().pd_en);

  const int status = lane->read_register(datcor::reg::status);
  CHECK(datcor::read_state(*lane) == 5);
  CHECK((status & datcor::reg::status_lock) != 0);

  const datcor::TrackResult result = datcor::track(*lane, datcor::Jitter{0.3, 1e6, 0.02}, 40000);
  CHECK(result.errors == 0);
  CHECK(result.tracked_bits >= 40000);

  // a reset drops lock and the lane trains again
  lane->reset(0.2e-6);
  lane->run_for(1e-6);
  CHECK_FALSE(lane->outputs().lock);
  CHECK(datcor::read_state(*lane) != 5);
  const datcor::LockResult again = datcor::run_to_lock(*lane, 150e-6);
  CHECK(again.locked);
  CHECK(again.time_us < 100);
}

TEST_CASE("a lane without monitor thresholds locks alike and refuses the margin scan", "[model][logic]") {
  REQUIRE(datcor::verilated_logic_built());
  datcor::Params bare = nominal();
  bare.monitor_rising.clear();
  bare.monitor_falling.clear();
  datcor::LaneSetup setup;
  setup.ppm = 300;
  setup.rj_ui_rms = 0.02;
  const datcor::Jitter jitter{0.3, 1e6, 0.02};

  // one lane at a time, with and without the thresholds
  datcor::LockResult expected;
  datcor::TrackResult reference;
  {
    auto full = datcor::make_lane(nominal(), setup, 1.0);
    expected = datcor::run_to_lock(*full, 150e-6);
    reference = datcor::track(*full, jitter, 20000);
  }
  REQUIRE(expected.locked);

  auto lane = datcor::make_lane(bare, setup, 1.0);
  const datcor::LockResult lock = datcor::run_to_lock(*lane, 150e-6);
  CHECK(lock.locked);
  CHECK(lock.time_us == expected.time_us);
  CHECK(lock.band == expected.band);
  CHECK(lock.fine == expected.fine);
  CHECK(lock.integ == expected.integ);
  CHECK(lane->decisions()[datcor::mon] == 0);
  const datcor::TrackResult tracked = datcor::track(*lane, jitter, 20000);
  CHECK(tracked.errors == reference.errors);
  CHECK(tracked.tracked_bits == reference.tracked_bits);
  CHECK_THROWS_WITH(datcor::margin_scan(*lane, bare), Catch::Matchers::ContainsSubstring("no monitor thresholds"));
}

TEST_CASE("logic starts with fine and FINE_HOLD at the hold code", "[model][logic]") {
  REQUIRE(datcor::verilated_logic_built());
  auto lane = datcor::make_lane(nominal(), datcor::LaneSetup{}, 1.0);
  lane->run_for(0.4e-6);
  REQUIRE(datcor::read_state(*lane) == 0);
  CHECK(lane->outputs().fine == datcor::fine_hold_code);
  CHECK(lane->read_register(datcor::reg::fine_hold) == datcor::fine_hold_code);
  CHECK(lane->read_register(datcor::reg::fine) == datcor::fine_hold_code);
}

TEST_CASE("lane locks with the target in the top band", "[model][logic]") {
  REQUIRE(datcor::verilated_logic_built());
  const datcor::Params& p = nominal();
  const auto scales = datcor::band_scales(p, datcor::fine_hold_code);
  REQUIRE(scales.size() == 33);
  auto lane = datcor::make_lane(p, datcor::LaneSetup{}, scales[31]);
  const datcor::LockResult lock = datcor::run_to_lock(*lane, 150e-6);
  CHECK(lock.locked);
  CHECK(lock.band == 31);
}

TEST_CASE("band scales put the target inside each band and high in a gap", "[model][lane]") {
  const datcor::Params& p = nominal();
  const datcor::RingTable table(p);
  const double target = 8 * p.reference_hz;
  const auto scales = datcor::band_scales(p, datcor::fine_hold_code);
  REQUIRE(scales.size() == 33);
  for (int band = 0; band < 31; ++band) {
    CHECK(scales[band] * table.frequency(band, datcor::fine_hold_code) < target);
    CHECK(scales[band] * table.frequency(band + 1, datcor::fine_hold_code) > target);
  }
  CHECK(scales[31] * table.frequency(31, datcor::fine_hold_code) < target);
  const double low = scales[32] * table.frequency(15, datcor::fine_hold_code);
  const double high = scales[32] * table.frequency(16, datcor::fine_hold_code);
  CHECK_THAT((target - low) / (high - low), WithinAbs(0.875, 1e-9));
}

TEST_CASE("a sampler offset override moves its decisions", "[model][lane]") {
  auto [codes, lane] = held_lane(1.0, true);
  lane->run_bits(3000);
  lane->set_sampler_offset(datcor::Sampler::d1, 1.0);
  lane->count_from(datcor::CountFrom::samplers);
  lane->run_bits(20000);
  // D1 now reads 0 on every bit, so about a quarter of all bits are wrong
  // and the counter never aligns
  CHECK(lane->errors().errors > 4000);
  lane->set_sampler_offset(datcor::Sampler::d1, 0.0);
  lane->count_from(datcor::CountFrom::samplers);
  lane->run_bits(20000);
  CHECK(lane->errors().errors == 0);
}

namespace {

// D0 and the monitor without memory about zero, so the monitor at its code
// decides what D0 decides unless its own memory holds it.
datcor::Params monitor_memory(double rising, double falling) {
  datcor::Params p = nominal();
  p.sampler_rising[datcor::d0] = p.sampler_falling[datcor::d0] = 0.0;
  for (int code = 0; code < 64; ++code) {
    p.monitor_rising[code] = rising;
    p.monitor_falling[code] = falling;
  }
  return p;
}

struct Agreement {
  int periods = 0, same = 0, ones = 0, changes = 0;
};

Agreement monitor_against_d0(const datcor::Params& p) {
  auto [codes, lane] = held_lane(1.0, true, 0.37, p);
  codes->held.mon_code = 20;
  lane->run_bits(3000);
  Agreement result;
  int last = lane->decisions()[datcor::mon];
  for (int period = 0; period < 2000; ++period) {
    lane->run_bits(2);
    const auto& decided = lane->decisions();
    ++result.periods;
    result.same += decided[datcor::mon] == decided[datcor::d0];
    result.ones += decided[datcor::mon];
    result.changes += decided[datcor::mon] != last;
    last = decided[datcor::mon];
  }
  return result;
}

}  // namespace

TEST_CASE("the monitor decides against the threshold of its last decision", "[model][lane]") {
  // no memory: the monitor follows D0 on every period
  const auto plain = monitor_against_d0(monitor_memory(0.0, 0.0));
  CHECK(plain.same == plain.periods);
  CHECK(plain.changes > 500);

  // memory within the eye (20 mV each way): still every period
  const auto inside = monitor_against_d0(monitor_memory(0.02, -0.02));
  CHECK(inside.same == inside.periods);

  // a rising threshold above the eye holds a 0 for ever, since the lane
  // starts at 0 and the falling one is never used
  const auto held_low = monitor_against_d0(monitor_memory(1.0, 0.0));
  CHECK(held_low.ones == 0);
  CHECK(held_low.changes == 0);

  // a falling threshold below the eye holds the first 1 for ever
  const auto held_high = monitor_against_d0(monitor_memory(0.0, -1.0));
  CHECK(held_high.ones == held_high.periods);
  CHECK(held_high.changes == 0);
}

TEST_CASE("trace records the states up to lock", "[model][logic]") {
  REQUIRE(datcor::verilated_logic_built());
  const std::string path = std::string(OUTPUT_DIR) + "/model_trace_test.csv";
  datcor::LaneSetup setup;
  setup.trace_path = path;
  {
    auto lane = datcor::make_lane(nominal(), setup, 1.0);
    REQUIRE(datcor::run_to_lock(*lane, 150e-6).locked);
    lane->run_for(2e-6);
  }
  std::ifstream file(path);
  std::string line;
  std::getline(file, line);
  CHECK(line == "time_us,band,fine,integ,state,lock");
  std::set<int> states;
  bool locked = false;
  while (std::getline(file, line)) {
    std::stringstream row(line);
    std::string cell;
    std::vector<std::string> cells;
    while (std::getline(row, cell, ',')) cells.push_back(cell);
    REQUIRE(cells.size() == 6);
    states.insert(std::stoi(cells[4]));
    locked = locked || cells[5] == "1";
  }
  CHECK(states.count(1));
  CHECK(states.count(2));
  CHECK(states.count(3));
  CHECK(states.count(5));
  CHECK(locked);
}

// ----------------------------------------------------------------------------
// Delivery to the logic
// ----------------------------------------------------------------------------
namespace {

// Held codes that keep every byte handed over, in order.
class RecordingLogic : public datcor::HeldCodes {
 public:
  struct Byte {
    std::uint8_t data, edge, monitor;
  };
  std::vector<Byte> bytes;

  void set_word_inputs(std::uint8_t data, std::uint8_t edge, std::uint8_t monitor) override {
    pending_ = {data, edge, monitor};
  }
  void word_clk(bool) override { bytes.push_back(pending_); }

 private:
  Byte pending_{};
};

}  // namespace

TEST_CASE("demux bytes carry D0 and D1 in bit order, edges and monitor aligned", "[model][lane]") {
  const datcor::Params& p = nominal();
  auto logic = std::make_unique<RecordingLogic>();
  logic->held.band = 18;
  logic->held.fine = 40;
  logic->held.integ = 32;
  logic->held.pd_en = true;
  logic->held.mon_code = 32;
  RecordingLogic* recorder = logic.get();
  datcor::Simulation lane(p, std::move(logic));
  lane.set_table_scale(8 * p.reference_hz / datcor::RingTable(p).lookup(18, 40, 32));
  lane.run_bits(3000);
  recorder->bytes.clear();
  lane.run_bits(8000);

  // the data stream, earliest bit first, is the sent PRBS7
  std::vector<int> stream;
  for (const auto& byte : recorder->bytes)
    for (int i = 0; i < 8; ++i) stream.push_back((byte.data >> i) & 1);
  REQUIRE(stream.size() > 7000);
  std::size_t prbs_misses = 0;
  for (std::size_t k = 7; k < stream.size(); ++k) prbs_misses += stream[k] != (stream[k - 7] ^ stream[k - 6]);
  CHECK(prbs_misses == 0);

  // Between equal data bits the edge sample agrees with them, and the
  // monitor near zero threshold follows D0.
  std::size_t checked = 0, edge_misses = 0, monitor_misses = 0;
  for (std::size_t b = 0; b + 1 < recorder->bytes.size(); ++b) {
    const auto& byte = recorder->bytes[b];
    for (int i = 0; i < 4; ++i) {
      const int d0 = (byte.data >> (2 * i)) & 1;
      const int d1 = (byte.data >> (2 * i + 1)) & 1;
      const int next_d0 = i < 3 ? (byte.data >> (2 * i + 2)) & 1 : recorder->bytes[b + 1].data & 1;
      const int e0 = (byte.edge >> (2 * i)) & 1;
      const int e1 = (byte.edge >> (2 * i + 1)) & 1;
      if (d0 == d1) {
        ++checked;
        edge_misses += e0 != d0;
      }
      if (d1 == next_d0) {
        ++checked;
        edge_misses += e1 != d1;
      }
      monitor_misses += ((byte.monitor >> i) & 1) != d0;
    }
  }
  CHECK(checked > 3000);
  CHECK(edge_misses == 0);
  CHECK(monitor_misses == 0);
}
