// ============================================================================
// test_model_source.cpp  far-end source, PRBS and jitter tests
// ============================================================================
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include <algorithm>
#include <cmath>
#include <vector>

#include "prbs.hpp"
#include "source.hpp"

using Catch::Matchers::WithinAbs;
using Catch::Matchers::WithinRel;

namespace {

constexpr double ui = 1 / 1.5e9;

std::vector<datcor::DataSource::Bit> draw(datcor::DataSource& source, std::size_t count) {
  std::vector<datcor::DataSource::Bit> bits;
  for (std::size_t i = 0; i < count; ++i) bits.push_back(source.pop());
  return bits;
}

}  // namespace

TEST_CASE("source PRBS matches the reference generator", "[model][source]") {
  for (auto [order, seed] : {std::pair{7, 0x5Aull}, std::pair{15, 0x1234ull}, std::pair{31, 0x12345678ull}}) {
    datcor::DataSource source(ui, 1);
    source.set_pattern(datcor::SourceMode::prbs, order, seed);
    const auto expected = datcor::prbs_bits(order, seed, 3000);
    const auto bits = draw(source, 3000);
    std::size_t differ = 0;
    for (std::size_t i = 0; i < bits.size(); ++i) differ += bits[i].intended != expected[i];
    CHECK(differ == 0);
  }
  datcor::DataSource source(ui, 1);
  CHECK_THROWS(source.set_pattern(datcor::SourceMode::prbs, 9, 1));
  CHECK_THROWS(source.set_pattern(datcor::SourceMode::prbs, 7, 0));
  CHECK_THROWS(source.set_pattern(datcor::SourceMode::prbs, 7, 128));
}

TEST_CASE("payload is seeded and is no PRBS, silent has no transitions", "[model][source]") {
  datcor::DataSource first(ui, 1);
  datcor::DataSource second(ui, 1);
  datcor::DataSource other(ui, 1);
  first.set_pattern(datcor::SourceMode::payload, 0, 42);
  second.set_pattern(datcor::SourceMode::payload, 0, 42);
  other.set_pattern(datcor::SourceMode::payload, 0, 43);
  const auto a = draw(first, 4000);
  const auto b = draw(second, 4000);
  const auto c = draw(other, 4000);
  std::size_t same = 0, differ = 0, ones = 0, prbs7_misses = 0;
  for (std::size_t i = 0; i < a.size(); ++i) {
    same += a[i].intended == b[i].intended;
    differ += a[i].intended != c[i].intended;
    ones += a[i].intended;
    if (i >= 7) prbs7_misses += a[i].intended != (a[i - 7].intended ^ a[i - 6].intended);
  }
  CHECK(same == a.size());
  CHECK(differ > 1700);
  CHECK(ones > 1800);
  CHECK(ones < 2200);
  CHECK(prbs7_misses > 1700);

  datcor::DataSource silent(ui, 1);
  silent.set_pattern(datcor::SourceMode::silent, 0, 0);
  for (const auto& bit : draw(silent, 500)) CHECK(bit.sent == 0);
}

TEST_CASE("runs send one transition every run length", "[model][source]") {
  for (int length : {1, 15, 17, 115}) {
    datcor::DataSource source(ui, 1);
    source.set_runs(length);
    const auto bits = draw(source, 1024 * length);
    std::size_t transitions = 0, ones = 0, longest = 0, run = 0;
    for (std::size_t i = 0; i < bits.size(); ++i) {
      ones += bits[i].sent;
      if (i > 0 && bits[i].sent != bits[i - 1].sent) {
        ++transitions;
        run = 0;
      }
      longest = std::max(longest, ++run);
    }
    CHECK(bits.front().sent == 0);
    CHECK(transitions == 1023);
    CHECK(ones == 512 * static_cast<std::size_t>(length));
    CHECK(longest == static_cast<std::size_t>(length));
  }

  // a switch from PRBS starts a fresh run of zeros at the next bit
  datcor::DataSource source(ui, 1);
  draw(source, 10);
  source.set_runs(4);
  std::vector<int> sent;
  for (const auto& bit : draw(source, 12)) sent.push_back(bit.sent);
  CHECK(sent == std::vector<int>{0, 0, 0, 0, 1, 1, 1, 1, 0, 0, 0, 0});
  CHECK_THROWS(source.set_runs(0));
  CHECK_THROWS(source.set_pattern(datcor::SourceMode::runs, 7, 1));
}

TEST_CASE("jitter follows its seed, amplitude and rms", "[model][source]") {
  datcor::Jitter jitter;
  jitter.rj_ui_rms = 0.02;
  datcor::DataSource first(ui, 7);
  datcor::DataSource second(ui, 7);
  datcor::DataSource other(ui, 8);
  for (auto* s : {&first, &second, &other}) s->set_jitter(jitter);
  const auto a = draw(first, 20000);
  const auto b = draw(second, 20000);
  const auto c = draw(other, 20000);
  double sum = 0, square = 0;
  std::size_t same = 0, differ = 0;
  for (std::size_t k = 0; k < a.size(); ++k) {
    const double error = (a[k].edge - k * ui) / ui;
    sum += error;
    square += error * error;
    same += a[k].edge == b[k].edge;
    differ += a[k].edge != c[k].edge;
  }
  CHECK(same == a.size());
  CHECK(differ > 19990);
  CHECK_THAT(sum / a.size(), WithinAbs(0.0, 1e-3));
  CHECK_THAT(std::sqrt(square / a.size()), WithinRel(0.02, 0.03));

  // sinusoid alone: 0.4 UIpp at 10 MHz, peak 0.2 UI a quarter period in
  jitter = datcor::Jitter{0.4, 10e6, 0.0};
  datcor::DataSource sine(ui, 1);
  sine.set_jitter(jitter);
  const auto s = draw(sine, 300);
  double high = -1, low = 1;
  for (std::size_t k = 0; k < s.size(); ++k) {
    const double error = (s[k].edge - k * ui) / ui;
    high = std::max(high, error);
    low = std::min(low, error);
  }
  CHECK_THAT(high, WithinAbs(0.2, 2e-3));
  CHECK_THAT(low, WithinAbs(-0.2, 2e-3));
  const std::size_t quarter = static_cast<std::size_t>(std::lround(0.25 / 10e6 / ui));
  CHECK_THAT((s[quarter].edge - quarter * ui) / ui, WithinAbs(0.2, 2e-3));
}

TEST_CASE("source rate follows ppm and an injected error flips one bit", "[model][source]") {
  datcor::DataSource source(ui, 1);
  source.set_pattern(datcor::SourceMode::prbs, 7, 0x7F);
  draw(source, 100);
  const double faster = ui / (1 + 300e-6);
  source.set_ui(faster);
  const auto before = source.pop();
  const auto after = source.pop();
  CHECK_THAT(before.edge, WithinRel(100 * ui, 1e-12));
  CHECK_THAT(after.edge - before.edge, WithinRel(faster, 1e-9));

  source.inject_error(150);
  const auto bits = draw(source, 100);
  for (const auto& bit : bits) CHECK((bit.sent != bit.intended) == (bit.index == 150));
}
