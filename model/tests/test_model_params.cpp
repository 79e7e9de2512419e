// ============================================================================
// test_model_params.cpp  model parameter file tests
// ============================================================================
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <fstream>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>

#include <nlohmann/json.hpp>

#include "logic.hpp"
#include "params.hpp"
#include "ring.hpp"

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;
using Catch::Matchers::WithinRel;

namespace {

const std::string nominal = std::string(CASES_DIR) + "/model_nominal.json";

nlohmann::json nominal_json() {
  std::ifstream file(nominal);
  return nlohmann::json::parse(file);
}

}  // namespace

TEST_CASE("nominal parameter file loads with its values", "[model][params]") {
  const datcor::Params p = datcor::load_params(nominal);
  CHECK(p.band_steps.empty());
  CHECK(p.corner_name == "nominal");
  CHECK_THAT(p.ui, WithinRel(1 / 1.5e9, 1e-9));
  CHECK_THAT(p.reference_hz, WithinRel(93.75e6, 1e-12));
  CHECK(p.plate_to_preamp.duration() >= 16 * p.ui);
  CHECK_THAT(p.preamp_limit, WithinRel(0.2, 1e-12));
  CHECK_THAT(p.hys_upper, WithinRel(0.04, 1e-12));
  CHECK_THAT(p.hys_lower, WithinRel(-0.04, 1e-12));
  CHECK_THAT(p.sampler_rising[datcor::e0], WithinAbs(0.0, 1e-15));
  CHECK_THAT(p.sampler_falling[datcor::e0], WithinRel(-0.006, 1e-12));
  CHECK_THAT(p.sampler_rising[datcor::d1], WithinRel(0.0015, 1e-12));
  CHECK(p.sampler_rising[datcor::mon] == 0.0);
  CHECK(p.monitor_rising.size() == 64);
  CHECK(p.monitor_falling.size() == 64);
  CHECK_THAT(p.monitor_rising[32], WithinRel(0.015, 1e-9));
  CHECK_THAT(p.monitor_falling[32], WithinRel(-0.005, 1e-9));
  CHECK_THAT(p.monitor_mean(32), WithinRel(0.005, 1e-9));
  CHECK(p.bands.size() == 32);
  CHECK(p.fines.back() == 255);
  CHECK(p.fines[6] == 96);
  CHECK_THAT(p.freq_hz[0][6], WithinRel(640e6 * (1 - 7e-4 * 4 + 2e-7 * 16), 1e-6));
  CHECK_THAT(p.freq_hz[31][6], WithinRel(900e6 * (1 - 7e-4 * 4 + 2e-7 * 16), 1e-6));

  // fine's hold code lies between table points, where the curvature leaves
  // 1e-5 of interpolation error
  const datcor::RingTable table(p);
  CHECK_THAT(table.frequency(0, datcor::fine_hold_code), WithinRel(640e6, 2e-5));
  CHECK_THAT(table.frequency(31, datcor::fine_hold_code), WithinRel(900e6, 2e-5));
  CHECK_THAT(p.up_ratio, WithinRel(1.0104, 1e-12));
  CHECK_THAT(p.dn_ratio, WithinRel(0.9898, 1e-12));
}

TEST_CASE("a parameter file without the monitor loads and refuses its thresholds", "[model][params]") {
  nlohmann::json root = nominal_json();
  root.erase("monitor");
  const datcor::Params p = datcor::parse_params(root.dump());
  CHECK_FALSE(p.has_monitor());
  CHECK(p.monitor_rising.empty());
  CHECK_THROWS_WITH(datcor::require_monitor(p), ContainsSubstring("no monitor thresholds"));
  CHECK_THROWS_WITH(p.monitor_mean(32), ContainsSubstring("no monitor thresholds"));
  CHECK(datcor::load_params(nominal).has_monitor());
  CHECK_NOTHROW(datcor::require_monitor(datcor::load_params(nominal)));

  // a monitor key that is present must still be whole
  for (const nlohmann::json& garbled : {nlohmann::json("x"), nlohmann::json::object(),
                                        nlohmann::json{{"rising_v", 5}}}) {
    nlohmann::json broken = nominal_json();
    broken["monitor"] = garbled;
    CHECK_THROWS(datcor::parse_params(broken.dump()));
  }
}

TEST_CASE("ring points load and a garbled point is refused", "[model][params]") {
  nlohmann::json root = nominal_json();
  root["ring"]["points"] = {{{"band", 16}, {"fine", 100}, {"freq_hz", 781e6}},
                            {{"band", 8}, {"fine", 100}, {"freq_hz", 702e6}}};
  const datcor::Params p = datcor::parse_params(root.dump());
  REQUIRE(p.ring_points.size() == 2);
  CHECK(p.ring_points[1].band == 8);
  CHECK(p.ring_points[1].fine == 100);
  CHECK_THAT(p.ring_points[0].freq_hz, WithinRel(781e6, 1e-12));
  CHECK(datcor::load_params(nominal).ring_points.empty());

  // points alone, before any grid band is measured
  root["ring"]["bands"] = nlohmann::json::array();
  root["ring"]["freq_hz"] = nlohmann::json::array();
  root["ring"]["band_steps"] = nlohmann::json::array();
  const datcor::Params alone = datcor::parse_params(root.dump());
  CHECK(alone.bands.empty());
  CHECK(alone.ring_points.size() == 2);
  root["ring"]["band_steps"] = {8};
  CHECK_THROWS_WITH(datcor::parse_params(root.dump()), ContainsSubstring("needs grid bands"));
  root["ring"]["band_steps"] = nlohmann::json::array();
  root["ring"].erase("points");
  CHECK_THROWS_WITH(datcor::parse_params(root.dump()), ContainsSubstring("ring.bands"));

  const auto garbled = [&](const nlohmann::json& points) {
    nlohmann::json broken = nominal_json();
    broken["ring"]["points"] = points;
    return broken.dump();
  };
  CHECK_THROWS_WITH(datcor::parse_params(garbled(nlohmann::json::array())), ContainsSubstring("ring.points"));
  CHECK_THROWS_WITH(datcor::parse_params(garbled("x")), ContainsSubstring("ring.points"));
  CHECK_THROWS_WITH(datcor::parse_params(garbled({{{"band", 16}, {"freq_hz", 781e6}}})),
                    ContainsSubstring("missing key ring.points.fine"));
  CHECK_THROWS_WITH(datcor::parse_params(garbled({{{"band", 32}, {"fine", 100}, {"freq_hz", 781e6}}})),
                    ContainsSubstring("band of 0 to 31"));
  CHECK_THROWS_WITH(datcor::parse_params(garbled({{{"band", 16}, {"fine", 100.5}, {"freq_hz", 781e6}}})),
                    ContainsSubstring("fine code"));
  CHECK_THROWS_WITH(datcor::parse_params(garbled({{{"band", 16}, {"fine", 100}, {"freq_hz", -1.0}}})),
                    ContainsSubstring("positive"));
  CHECK_THROWS_WITH(datcor::parse_params(garbled({{{"band", 16}, {"fine", 100}, {"freq_hz", 781e6}},
                                                  {{"band", 16}, {"fine", 100}, {"freq_hz", 782e6}}})),
                    ContainsSubstring("twice"));
}

TEST_CASE("each detector vote half takes its own required latency", "[model][params]") {
  const datcor::Params p = datcor::load_params(nominal);
  CHECK_THAT(p.bbpd_latency_e0, WithinRel(0.92e-9, 1e-12));
  CHECK_THAT(p.bbpd_latency_e1, WithinRel(2.253e-9, 1e-12));

  for (auto [e0, e1] : {std::pair{0.301e-9, 1.636e-9}, std::pair{1.636e-9, 0.301e-9}}) {
    nlohmann::json root = nominal_json();
    root["bbpd"] = {{"latency_e0_s", e0}, {"latency_e1_s", e1}};
    const datcor::Params apart = datcor::parse_params(root.dump());
    CHECK_THAT(apart.bbpd_latency_e0, WithinRel(e0, 1e-12));
    CHECK_THAT(apart.bbpd_latency_e1, WithinRel(e1, 1e-12));
  }

  // one latency for both halves is no longer read
  for (const std::string half : {"latency_e0_s", "latency_e1_s"}) {
    nlohmann::json root = nominal_json();
    root["bbpd"].erase(half);
    root["bbpd"]["latency_s"] = 1.773e-9;
    CHECK_THROWS_WITH(datcor::parse_params(root.dump()), ContainsSubstring("missing key bbpd." + half));
    root["bbpd"][half] = "1e-9";
    CHECK_THROWS_WITH(datcor::parse_params(root.dump()), ContainsSubstring("bbpd." + half + " is not a number"));
    root["bbpd"][half] = -1e-9;
    CHECK_THROWS_WITH(datcor::parse_params(root.dump()), ContainsSubstring("latencies"));
  }
}

TEST_CASE("sampled wave interpolates and holds its last value", "[model][params]") {
  datcor::SampledWave wave{1e-12, {0.0, 2.0, 3.0}};
  CHECK(wave.at(-1e-12) == 0.0);
  CHECK_THAT(wave.at(0.5e-12), WithinRel(1.0, 1e-12));
  CHECK_THAT(wave.at(1.25e-12), WithinRel(2.25, 1e-12));
  CHECK(wave.at(5e-12) == 3.0);
}

TEST_CASE("missing or garbled parameter files fail", "[model][params]") {
  CHECK_THROWS_WITH(datcor::load_params(std::string(CASES_DIR) + "/model_absent.json"),
                    ContainsSubstring("cannot open"));
  CHECK_THROWS_WITH(datcor::load_params(std::string(CASES_DIR) + "/model_garbled.json"),
                    ContainsSubstring("not valid JSON"));
  CHECK_THROWS_WITH(datcor::load_params(std::string(CASES_DIR) + "/channel_ac_garbled.txt"),
                    ContainsSubstring("not valid JSON"));

  auto broken = [](const std::function<void(nlohmann::json&)>& change) {
    nlohmann::json root = nominal_json();
    change(root);
    return root.dump();
  };
  CHECK_THROWS_WITH(datcor::parse_params(broken([](auto& r) { r.erase("ring"); })),
                    ContainsSubstring("missing key root.ring"));
  CHECK_THROWS_WITH(datcor::parse_params(broken([](auto& r) { r["hysteresis"].erase("lower_v"); })),
                    ContainsSubstring("hysteresis.lower_v"));
  CHECK_THROWS_WITH(datcor::parse_params(broken([](auto& r) { r["preamp"]["limit_v"] = "0.2"; })),
                    ContainsSubstring("not a number"));
  CHECK_THROWS_WITH(datcor::parse_params(broken([](auto& r) { r["hysteresis"]["upper_v"] = -0.05; })),
                    ContainsSubstring("upper_v"));
  CHECK_THROWS_WITH(datcor::parse_params(broken([](auto& r) { r["plate_to_preamp"]["values"] = {0.0, 0.1, 0.0}; })),
                    ContainsSubstring("16 UI"));
  CHECK_THROWS_WITH(datcor::parse_params(broken([](auto& r) { r["ring"]["freq_hz"][3].erase(2); })),
                    ContainsSubstring("one value per fine"));
  CHECK_THROWS_WITH(datcor::parse_params(broken([](auto& r) { r["ring"]["bands"][4] = 2; })),
                    ContainsSubstring("strictly increasing"));
  CHECK_THROWS_WITH(datcor::parse_params(broken([](auto& r) { r["ring"]["band_steps"] = {8, 4}; })),
                    ContainsSubstring("strictly increasing"));
  CHECK_THROWS_WITH(datcor::parse_params(broken([](auto& r) { r["ring"]["band_steps"] = "8"; })),
                    ContainsSubstring("ring.band_steps"));
  CHECK_THROWS_WITH(datcor::parse_params(broken([](auto& r) { r["ring"].erase("band_steps"); })),
                    ContainsSubstring("band_steps"));
  CHECK_THROWS_WITH(datcor::parse_params(broken([](auto& r) { r["ring"]["band_steps"] = {0}; })),
                    ContainsSubstring("within the grid"));
  CHECK_THROWS_WITH(datcor::parse_params(broken([](auto& r) { r["ring"]["band_steps"] = {8, 9}; })),
                    ContainsSubstring("fewer than two"));
  CHECK_THROWS_WITH(datcor::parse_params(broken([](auto& r) { r["ring"]["band_steps"] = {31}; })),
                    ContainsSubstring("fewer than two"));
  CHECK_THROWS_WITH(datcor::parse_params(broken([](auto& r) { r["monitor"]["rising_v"].erase(63); })),
                    ContainsSubstring("64 values"));
  CHECK_THROWS_WITH(datcor::parse_params(broken([](auto& r) { r["monitor"]["falling_v"].erase(0); })),
                    ContainsSubstring("64 values"));
  CHECK_THROWS_WITH(datcor::parse_params(broken([](auto& r) { r["monitor"].erase("falling_v"); })),
                    ContainsSubstring("missing key monitor.falling_v"));
  CHECK_THROWS_WITH(datcor::parse_params(broken([](auto& r) { r["monitor"]["rising_v"][5] = "x"; })),
                    ContainsSubstring("monitor.rising_v"));
  CHECK_THROWS_WITH(datcor::parse_params(broken([](auto& r) { r["samplers"]["falling_v"].erase("e1"); })),
                    ContainsSubstring("missing key samplers.falling_v.e1"));
  CHECK_THROWS_WITH(datcor::parse_params(broken([](auto& r) { r["samplers"].erase("rising_v"); })),
                    ContainsSubstring("missing key samplers.rising_v"));
  CHECK_THROWS_WITH(datcor::parse_params(broken([](auto& r) { r["summer"]["step"]["values"] = {0.0, 2.0}; })),
                    ContainsSubstring("settle to 1"));
  CHECK_THROWS_WITH(datcor::parse_params(broken([](auto& r) { r["ring"]["up_ratio"] = 0.99; })),
                    ContainsSubstring("up_ratio"));
  CHECK_THROWS_WITH(datcor::parse_params(broken([](auto& r) { r["clocks"]["ck90_ui"] = 1.2; })),
                    ContainsSubstring("clock positions"));
}

TEST_CASE("rising and falling thresholds are read both ways round", "[model][params]") {
  // a known memory each way, and the same pair swapped, which must fail
  for (auto [rising, falling] : {std::pair{0.012, -0.004}, std::pair{-0.004, -0.012}}) {
    nlohmann::json root = nominal_json();
    root["samplers"]["rising_v"]["d1"] = rising;
    root["samplers"]["falling_v"]["d1"] = falling;
    root["monitor"]["rising_v"][40] = rising + 0.05;
    root["monitor"]["falling_v"][40] = falling + 0.05;
    const datcor::Params p = datcor::parse_params(root.dump());
    CHECK_THAT(p.sampler_rising[datcor::d1], WithinRel(rising, 1e-12));
    CHECK_THAT(p.sampler_falling[datcor::d1], WithinRel(falling, 1e-12));
    CHECK_THAT(p.monitor_rising[40], WithinRel(rising + 0.05, 1e-12));
    CHECK_THAT(p.monitor_falling[40], WithinRel(falling + 0.05, 1e-12));
    CHECK_THAT(p.monitor_mean(40), WithinRel((rising + falling) / 2 + 0.05, 1e-12));

    root["samplers"]["rising_v"]["d1"] = falling;
    root["samplers"]["falling_v"]["d1"] = rising;
    CHECK_THROWS_WITH(datcor::parse_params(root.dump()), ContainsSubstring("sampler d1"));
    root["samplers"]["rising_v"]["d1"] = rising;
    root["samplers"]["falling_v"]["d1"] = falling;
    root["monitor"]["rising_v"][40] = falling + 0.05;
    root["monitor"]["falling_v"][40] = rising + 0.05;
    CHECK_THROWS_WITH(datcor::parse_params(root.dump()), ContainsSubstring("monitor code 40"));
  }

  // a spread within 5 mV the other way is read, 100 mV of memory is not
  nlohmann::json root = nominal_json();
  root["samplers"]["rising_v"]["e0"] = -0.001;
  root["samplers"]["falling_v"]["e0"] = 0.003;
  CHECK_NOTHROW(datcor::parse_params(root.dump()));
  root["samplers"]["rising_v"]["e0"] = 0.06;
  root["samplers"]["falling_v"]["e0"] = -0.06;
  CHECK_THROWS_WITH(datcor::parse_params(root.dump()), ContainsSubstring("over 100 mV"));
}

TEST_CASE("a latch decides against the threshold of its last decision", "[model][params]") {
  // 6 mV of memory about +1 mV: rising at +4 mV, falling at -2 mV
  const double rising = 0.004, falling = -0.002;
  auto decide = [&](const std::vector<double>& inputs, int last) {
    std::vector<int> decisions;
    for (double input : inputs) decisions.push_back(last = datcor::latch_decision(input, rising, falling, last));
    return decisions;
  };

  // up then down, and down then up
  const std::vector<double> up_down = {-0.003, 0.001, 0.003, 0.005, 0.003, 0.0, -0.001, -0.003, 0.001};
  CHECK(decide(up_down, 0) == std::vector<int>{0, 0, 0, 1, 1, 1, 1, 0, 0});
  const std::vector<double> down_up = {0.005, 0.003, -0.001, -0.003, -0.001, 0.001, 0.003, 0.005, -0.001};
  CHECK(decide(down_up, 0) == std::vector<int>{1, 1, 1, 0, 0, 0, 0, 1, 1});

  // the start state decides the levels between the thresholds
  CHECK(decide({0.001, 0.002, 0.0}, 0) == std::vector<int>{0, 0, 0});
  CHECK(decide({0.001, 0.002, 0.0}, 1) == std::vector<int>{1, 1, 1});
}
