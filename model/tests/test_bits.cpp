// ============================================================================
// test_bits.cpp  sampling and comparison tests
// ============================================================================
#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <unistd.h>

#include "bits.hpp"
#include "prbs.hpp"

static std::string scratch(const std::string& name, const std::string& text) {
  const auto path = std::filesystem::temp_directory_path() /
                    ("datcor_bits_" + std::to_string(getpid()) + "_" + name);
  std::ofstream(path) << text;
  return path.string();
}

// ----------------------------------------------------------------------------
// Sampling
// ----------------------------------------------------------------------------
namespace {

// Clock of 1 ns period rising at 0.5, 1.5, 2.5 ns and falling at 1, 2, 3 ns,
// with signal a toggling every 1 ns and b high only during the second period.
datcor::Waveform clocked() {
  datcor::Waveform wave;
  wave.names = {"v(ck)", "v(a)", "v(b)"};
  wave.columns.resize(3);
  for (int i = 0; i <= 400; ++i) {
    const double t = i * 10e-12;
    const double phase = t * 1e9 - std::floor(t * 1e9);
    wave.scale.push_back(t);
    wave.columns[0].push_back(phase >= 0.5 ? 1.8 : 0.0);
    wave.columns[1].push_back(static_cast<int>(t * 1e9) % 2 ? 1.8 : 0.0);
    wave.columns[2].push_back(t > 1.2e-9 && t < 2.2e-9 ? 1.8 : 0.0);
  }
  return wave;
}

}  // namespace

TEST_CASE("bits sampled at rising clock edges", "[bits]") {
  const auto samples = datcor::sample_bits(clocked(), "v(ck)", 0.9, 100e-12, 0.2e-9, {"v(a)", "v(b)"});

  // rising crossings at 0.495, 1.495, 2.495 and 3.495 ns, sampled 100 ps later
  REQUIRE(samples.edges == 4);
  REQUIRE(samples.bits == std::vector<int>{0, 0, 1, 1, 0, 0, 1, 0});

  // 600 ps later the samples fall after the next toggle of a, and the last
  // one falls beyond the data
  const auto late = datcor::sample_bits(clocked(), "v(ck)", 0.9, 600e-12, 0.2e-9, {"v(a)", "v(b)"});
  REQUIRE(late.edges == 3);
  REQUIRE(late.bits == std::vector<int>{1, 0, 0, 1, 1, 0});
}

TEST_CASE("falling edges and early edges do not count", "[bits]") {
  // from 1.8 ns the next crossing is the fall at 2 ns, which must be skipped
  const auto samples = datcor::sample_bits(clocked(), "v(ck)", 0.9, 0.0, 1.8e-9, {"v(b)", "v(a)"});
  REQUIRE(samples.edges == 2);
  REQUIRE(samples.bits == std::vector<int>{0, 0, 0, 1});
}

TEST_CASE("sampling refuses a missing signal or clock", "[bits]") {
  REQUIRE_THROWS_AS(datcor::sample_bits(clocked(), "v(ck)", 0.9, 0.0, 0.0, {"v(a)", "v(c)"}), std::runtime_error);
  REQUIRE_THROWS_AS(datcor::sample_bits(clocked(), "v(clk)", 0.9, 0.0, 0.0, {"v(a)"}), std::runtime_error);
  REQUIRE_THROWS_AS(datcor::sample_bits(clocked(), "v(ck)", 0.9, 0.0, 5e-9, {"v(a)"}), std::runtime_error);
}

// ----------------------------------------------------------------------------
// Comparison
// ----------------------------------------------------------------------------
namespace {

// Received serial stream r[i] = sent[i - 5], split in the architecture's
// order, d0[m] = r[2m] and d1[m] = r[2m + 1].
struct Streams {
  std::vector<int> sent = datcor::prbs_bits(7, 0x3C, 300);
  std::vector<int> serial;
  std::vector<int> d0;
  std::vector<int> d1;

  explicit Streams(int received_bits = 290) : serial(received_bits, 1) {
    for (int i = 5; i < received_bits; ++i) serial[i] = sent[i - 5];
    for (int m = 0; 2 * m < received_bits; ++m) d0.push_back(serial[2 * m]);
    for (int m = 0; 2 * m + 1 < received_bits; ++m) d1.push_back(serial[2 * m + 1]);
  }
};

}  // namespace

TEST_CASE("a perfect copy compares clean at the known latency", "[bits]") {
  const Streams streams;
  const auto result = datcor::compare_bits(streams.d0, streams.d1, streams.sent, 64, 127);

  REQUIRE(result.errors == 0);
  REQUIRE(result.compared == 127);
  REQUIRE(result.latency == 5);
  REQUIRE(result.first_index == 69);
}

TEST_CASE("one flipped bit is one error in either stream", "[bits]") {
  Streams streams;
  streams.d1[50] ^= 1;  // serial bit 101, sent bit 96
  const auto late = datcor::compare_bits(streams.d0, streams.d1, streams.sent, 64, 127);
  REQUIRE(late.errors == 1);
  REQUIRE(late.latency == 5);

  Streams other;
  other.d0[40] ^= 1;  // serial bit 80, sent bit 75
  const auto early = datcor::compare_bits(other.d0, other.d1, other.sent, 64, 127);
  REQUIRE(early.errors == 1);
  REQUIRE(early.latency == 5);
}

TEST_CASE("D1 ahead of D0 within the word counts errors", "[bits]") {
  // d1 carries the bit before each d0 bit, the order of a D1 stream that is
  // retimed one period late: r'[2m + 1] = r[2m - 1]
  const Streams streams;
  std::vector<int> d1_early{0};
  for (int m = 1; 2 * m - 1 < 290; ++m) d1_early.push_back(streams.serial[2 * m - 1]);
  const auto result = datcor::compare_bits(streams.d0, d1_early, streams.sent, 64, 127);
  REQUIRE(result.compared == 127);
  REQUIRE(result.errors >= 20);

  // the streams swapped
  const auto swapped = datcor::compare_bits(streams.d1, streams.d0, streams.sent, 64, 127);
  REQUIRE(swapped.errors >= 20);
}

TEST_CASE("a short record compares fewer bits", "[bits]") {
  const Streams streams(150);
  const auto result = datcor::compare_bits(streams.d0, streams.d1, streams.sent, 64, 127);

  REQUIRE(result.errors == 0);
  REQUIRE(result.compared == 150 - 69);
  REQUIRE(result.latency == 5);
}

TEST_CASE("bit files must exist and hold only 0 and 1", "[bits]") {
  REQUIRE(datcor::read_bits(scratch("good", "0\n1\n\n1 \r\n")) == std::vector<int>{0, 1, 1});
  REQUIRE_THROWS_AS(datcor::read_bits("/nonexistent/d0.txt"), std::runtime_error);
  REQUIRE_THROWS_AS(datcor::read_bits(scratch("two", "0\n1\n2\n")), std::runtime_error);
  REQUIRE_THROWS_AS(datcor::read_bits(scratch("text", "0\nnan\n1\n")), std::runtime_error);
  REQUIRE_THROWS_AS(datcor::read_bits(scratch("pair", "0 1\n")), std::runtime_error);
  REQUIRE_THROWS_AS(datcor::read_bits(scratch("empty", "")), std::runtime_error);
  REQUIRE_THROWS_AS(datcor::read_bits(std::string(CASES_DIR) + "/compare_garbled_bits.txt"), std::runtime_error);
  REQUIRE(datcor::read_bits(std::string(CASES_DIR) + "/compare_d0_bits.txt").size() == 8);

  const Streams streams;
  REQUIRE_THROWS_AS(datcor::compare_bits(streams.d0, streams.d1, streams.sent, 250, 127), std::runtime_error);
  REQUIRE_THROWS_AS(datcor::compare_bits({}, streams.d1, streams.sent, 64, 127), std::runtime_error);
}
