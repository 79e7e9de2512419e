// ============================================================================
// test_args.cpp  command-line parser tests
// ============================================================================
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include <stdexcept>
#include <string>
#include <vector>

#include "args.hpp"

using Catch::Matchers::WithinAbs;

static datcor::Args parse(std::vector<const char*> words) {
  words.insert(words.begin(), "tool");
  return datcor::Args(static_cast<int>(words.size()), words.data(),
                      {"wave", "ui", "vcm", "signals", "order"});
}

TEST_CASE("options are read by type", "[args]") {
  const auto args = parse({"--wave", "out.txt", "--ui", "666.67p", "--vcm", "-0.25",
                           "--signals", "d0,d1,v(x)", "--order", "31"});

  REQUIRE(args.text("wave") == "out.txt");
  REQUIRE_THAT(args.number("vcm"), WithinAbs(-0.25, 1e-15));
  REQUIRE(args.integer("order") == 31);
  REQUIRE(args.list("signals") == std::vector<std::string>{"d0", "d1", "v(x)"});
  REQUIRE(args.has("signals"));

  // SPICE suffixes are not numbers here
  REQUIRE_THROWS_AS(args.number("ui"), std::runtime_error);
}

TEST_CASE("defaults and missing options", "[args]") {
  const auto args = parse({"--ui", "6.6667e-10"});

  REQUIRE_THAT(args.number("ui"), WithinAbs(6.6667e-10, 1e-22));
  REQUIRE_THAT(args.number("vcm", 0.9), WithinAbs(0.9, 1e-15));
  REQUIRE_FALSE(args.has("wave"));
  REQUIRE_THROWS_AS(args.text("wave"), std::runtime_error);
  REQUIRE_THROWS_AS(args.number("vcm"), std::runtime_error);
}

TEST_CASE("bad command lines are refused", "[args]") {
  REQUIRE_THROWS_AS(parse({"--bogus", "1"}), std::runtime_error);
  REQUIRE_THROWS_AS(parse({"--ui"}), std::runtime_error);
  REQUIRE_THROWS_AS(parse({"--ui", "--vcm", "1"}), std::runtime_error);
  REQUIRE_THROWS_AS(parse({"stray"}), std::runtime_error);
  REQUIRE_THROWS_AS(parse({"--ui", "1", "--ui", "2"}), std::runtime_error);
  REQUIRE_THROWS_AS(parse({"--order", "7.5"}).integer("order"), std::runtime_error);
  REQUIRE_THROWS_AS(parse({"--ui", "1e-9x"}).number("ui"), std::runtime_error);
  REQUIRE_THROWS_AS(parse({"--signals", "a,,b"}).list("signals"), std::runtime_error);
  REQUIRE_THROWS_AS(parse({"--signals", "a,"}).list("signals"), std::runtime_error);
}
