// ============================================================================
// test_wave.cpp  wrdata reader tests
// ============================================================================
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include <filesystem>
#include <fstream>
#include <stdexcept>
#include <string>

#include <unistd.h>

#include "wave.hpp"

using Catch::Matchers::WithinAbs;

static std::string scratch(const std::string& name, const std::string& text) {
  const auto path = std::filesystem::temp_directory_path() /
                    ("datcor_wave_" + std::to_string(getpid()) + "_" + name);
  std::ofstream(path) << text;
  return path.string();
}

TEST_CASE("wrdata file as ngspice writes it", "[wave]") {
  const auto wave = datcor::read_wrdata(std::string(CASES_DIR) + "/wave_rc.txt");

  REQUIRE(wave.names.size() == 3);
  REQUIRE(wave.scale.size() == 4);
  REQUIRE_THAT(wave.column("v(b)")[1], WithinAbs(2.49875062e-07, 1e-15));
  REQUIRE_THAT(wave.column("I(V1)")[3], WithinAbs(-1.99775200e-06, 1e-15));
  REQUIRE_THAT(wave.at("v(a)", 0.75e-12), WithinAbs(0.75e-3, 1e-12));
  REQUIRE_THROWS_AS(wave.column("v(c)"), std::runtime_error);
  REQUIRE_THROWS_AS(wave.at("v(a)", 2.1e-12), std::runtime_error);
  REQUIRE_THROWS_AS(wave.at("v(a)", -1e-15), std::runtime_error);
}

TEST_CASE("interpolation at and between points", "[wave]") {
  const auto wave = datcor::read_wrdata(scratch("interp", "time v(x)\n0 1\n1e-9 3\n3e-9 -1\n"));

  REQUIRE_THAT(wave.at("v(x)", 0.0), WithinAbs(1.0, 1e-12));
  REQUIRE_THAT(wave.at("v(x)", 0.25e-9), WithinAbs(1.5, 1e-12));
  REQUIRE_THAT(wave.at("v(x)", 2e-9), WithinAbs(1.0, 1e-12));
  REQUIRE_THAT(wave.at("v(x)", 3e-9), WithinAbs(-1.0, 1e-12));
}

TEST_CASE("written waveform reads back", "[wave]") {
  datcor::Waveform wave;
  wave.names = {"v(p)", "v(n)"};
  wave.scale = {0.0, 1e-12, 2e-12};
  wave.columns = {{0.1, 0.2, 0.3}, {-0.1, -0.2, -0.3}};
  const std::string path = scratch("roundtrip", "");
  datcor::write_wrdata(path, wave);

  const auto back = datcor::read_wrdata(path);
  REQUIRE(back.names == wave.names);
  REQUIRE_THAT(back.at("v(n)", 1.5e-12), WithinAbs(-0.25, 1e-12));
}

TEST_CASE("broken wrdata files are refused", "[wave]") {
  REQUIRE_THROWS_AS(datcor::read_wrdata("/nonexistent/datcor.txt"), std::runtime_error);
  REQUIRE_THROWS_AS(datcor::read_wrdata(scratch("empty", "")), std::runtime_error);
  REQUIRE_THROWS_AS(datcor::read_wrdata(scratch("blank", "\n \n")), std::runtime_error);
  REQUIRE_THROWS_AS(datcor::read_wrdata(scratch("noname", "time\n0\n1\n")), std::runtime_error);
  REQUIRE_THROWS_AS(datcor::read_wrdata(scratch("noheader", "0 1\n1 2\n")), std::runtime_error);
  REQUIRE_THROWS_AS(datcor::read_wrdata(scratch("norows", "time v(a)\n")), std::runtime_error);
  REQUIRE_THROWS_AS(datcor::read_wrdata(scratch("short", "time v(a) v(b)\n0 1 2\n1 2\n")),
                    std::runtime_error);
  REQUIRE_THROWS_AS(datcor::read_wrdata(scratch("long", "time v(a)\n0 1\n1 2 3\n")),
                    std::runtime_error);
  REQUIRE_THROWS_AS(datcor::read_wrdata(scratch("garbled", "time v(a)\n0 1\n1 2x\n")),
                    std::runtime_error);
  REQUIRE_THROWS_AS(datcor::read_wrdata(scratch("nan", "time v(a)\n0 1\n1 nan\n")),
                    std::runtime_error);
  REQUIRE_THROWS_AS(datcor::read_wrdata(scratch("repeat", "time v(a)\n0 1\n1 2\n1 3\n")),
                    std::runtime_error);
  REQUIRE_THROWS_AS(datcor::read_wrdata(scratch("reverse", "time v(a)\n0 1\n2 2\n1 3\n")),
                    std::runtime_error);
}
