// ============================================================================
// test_codes.cpp  ring code table tests
// ============================================================================
#include <catch2/catch_test_macros.hpp>

#include <exception>
#include <filesystem>
#include <fstream>
#include <string>

#include <unistd.h>

#include "codes.hpp"

static std::string scratch(const std::string& name, const std::string& text) {
  const auto path = std::filesystem::temp_directory_path() /
                    ("datcor_codes_" + std::to_string(getpid()) + "_" + name);
  std::ofstream(path) << text;
  return path.string();
}

TEST_CASE("nearest code whether it comes first or last", "[codes]") {
  const auto first = datcor::read_code_table(scratch("first", R"({"points": [
      {"band": 2, "fine": 7, "freq_hz": 7.49e8},
      {"band": 1, "fine": 30, "freq_hz": 7.3e8},
      {"band": 3, "fine": 0, "freq_hz": 7.7e8}]})"));
  const auto& near_first = datcor::nearest_code(first, 7.5e8);
  REQUIRE(near_first.band == 2);
  REQUIRE(near_first.fine == 7);

  const auto last = datcor::read_code_table(scratch("last", R"({"points": [
      {"band": 3, "fine": 0, "freq_hz": 7.7e8},
      {"band": 1, "fine": 30, "freq_hz": 7.3e8},
      {"band": 2, "fine": 7, "freq_hz": 7.52e8}]})"));
  const auto& near_last = datcor::nearest_code(last, 7.5e8);
  REQUIRE(near_last.band == 2);
  REQUIRE(near_last.freq_hz == 7.52e8);

  REQUIRE(datcor::find_code(last, 1, 30).freq_hz == 7.3e8);
  REQUIRE_THROWS(datcor::find_code(last, 1, 31));
}

TEST_CASE("empty or garbled code tables are refused", "[codes]") {
  REQUIRE_THROWS(datcor::read_code_table("/nonexistent/codes.json"));
  REQUIRE_THROWS(datcor::read_code_table(scratch("empty", R"({"points": []})")));
  REQUIRE_THROWS(datcor::read_code_table(scratch("blank", "")));
  REQUIRE_THROWS(datcor::read_code_table(scratch("cut", R"({"points": [{"band": 1, "fine": 2,)")));
  REQUIRE_THROWS(datcor::read_code_table(scratch("nolist", R"({"codes": []})")));
  REQUIRE_THROWS(datcor::read_code_table(scratch("text", R"({"points": [{"band": "a", "fine": 2, "freq_hz": 7e8}]})")));
  REQUIRE_THROWS(datcor::read_code_table(scratch("nofreq", R"({"points": [{"band": 1, "fine": 2}]})")));
  REQUIRE_THROWS(datcor::read_code_table(scratch("half", R"({"points": [{"band": 1.5, "fine": 2, "freq_hz": 7e8}]})")));
}
