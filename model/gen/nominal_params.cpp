// ============================================================================
// nominal_params.cpp  writes the nominal model parameter file
// ============================================================================
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <iostream>

#include <nlohmann/json.hpp>

#include "../sim/logic.hpp"

namespace {

using Json = nlohmann::ordered_json;

double rounded(double value) {
  if (value == 0) return 0;
  const double scale = std::pow(10.0, 6 - std::ceil(std::log10(std::fabs(value))));
  return std::round(value * scale) / scale;
}

Json wave(double dt, double duration, const std::function<double(double)>& shape) {
  Json values = Json::array();
  const int points = static_cast<int>(std::lround(duration / dt)) + 1;
  for (int i = 0; i < points; ++i) values.push_back(rounded(shape(i * dt)));
  return Json{{"dt_s", dt}, {"values", values}};
}

double rise(double t, double tau) { return t <= 0 ? 0.0 : 1 - std::exp(-t / tau); }

}  // namespace

int main(int argc, char** argv) {
  if (argc != 2) {
    std::cerr << "usage: model_nominal OUTPUT.json\n";
    return 2;
  }
  const double ui = 1 / 1.5e9;
  const double dt = 5e-12;
  Json root;

  root["note"] = "Nominal tables set by hand for tests and the logic bench, not measured. "
                 "Written by model_nominal (model/gen/nominal_params.cpp).";
  root["corner"] = {{"name", "nominal"}, {"process", "tt"}, {"vdd", 1.8}, {"temp_c", 27}};
  root["ui_s"] = ui;
  root["reference_hz"] = 93.75e6;

  // Plate pulse through the preamp: 50 ps of route, then a rise of 80 ps and
  // the plate's decay of 330 ps, peaking at 0.5 V before the limit.
  const double delay = 50e-12;
  const double decay = 330e-12;
  const double rising = 80e-12;
  const double peak_time = std::log(decay / rising) * decay * rising / (decay - rising);
  const double peak = std::exp(-peak_time / decay) - std::exp(-peak_time / rising);
  root["plate_to_preamp"] = wave(dt, 18 * ui, [&](double t) {
    const double u = t - delay;
    return u <= 0 ? 0.0 : 0.5 / peak * (std::exp(-u / decay) - std::exp(-u / rising));
  });

  root["preamp"] = {{"limit_v", 0.2}, {"offset_v", 0.003}};
  root["hysteresis"] = {{"upper_v", 0.04}, {"lower_v", -0.04}, {"low_v", -0.2}, {"high_v", 0.2},
                        {"step", wave(dt, 2 * ui, [](double t) { return -0.2 + 0.4 * rise(t, 60e-12); })}};
  root["linear"] = {{"step", wave(dt, 3 * ui, [](double t) { return rise(t, 53e-12); })}};
  root["summer"] = {{"hys_gain", 1.2}, {"lin_gain", 0.5},
                    {"step", wave(dt, 3 * ui, [](double t) { return rise(t, 70e-12); })}};
  // Samplers hold 6 mV of memory about their offsets, the monitor 20 mV
  // about its ladder, as the schematic gives at tt.
  root["samplers"] = {{"rising_v", {{"d0", 0.005}, {"e0", 0.0}, {"d1", 0.0015}, {"e1", 0.0055}}},
                      {"falling_v", {{"d0", -0.001}, {"e0", -0.006}, {"d1", -0.0045}, {"e1", -0.0005}}},
                      {"aperture_s", 15e-12}};

  Json rising_thresholds = Json::array();
  Json falling_thresholds = Json::array();
  for (int code = 0; code < 64; ++code) {
    rising_thresholds.push_back(rounded(-0.241 + 0.008 * code));
    falling_thresholds.push_back(rounded(-0.261 + 0.008 * code));
  }
  root["monitor"] = {{"rising_v", rising_thresholds}, {"falling_v", falling_thresholds}};
  root["clocks"] = {{"ck90_ui", 0.505}, {"ck180_ui", 1.0}, {"ck270_ui", 1.51},
                    {"quadrature_error_ui", 0.01}, {"duty_pct", 50.5}};

  // Ring: 32 bands from 640 to 900 MHz at fine's hold code, fine about 0.07%
  // a code with a little curvature, integ 0.019% a code.
  Json bands = Json::array();
  Json fines = Json::array();
  Json table = Json::array();
  for (int fine = 0; fine < 256; fine += 16) fines.push_back(fine);
  fines.push_back(255);
  for (int band = 0; band < 32; ++band) {
    bands.push_back(band);
    const double hold = 640e6 * std::pow(900.0 / 640.0, band / 31.0);
    Json row = Json::array();
    for (const auto& fine : fines) {
      const double x = fine.get<int>() - datcor::fine_hold_code;
      row.push_back(rounded(hold * (1 + 7e-4 * x + 2e-7 * x * x)));
    }
    table.push_back(row);
  }
  Json integ_codes = Json::array();
  Json integ_ratio = Json::array();
  for (int code = 0; code <= 64; code += 8) {
    const int c = std::min(code, 63);
    integ_codes.push_back(c);
    integ_ratio.push_back(rounded(1 + 1.9e-4 * (c - 32)));
  }
  root["ring"] = {{"bands", bands}, {"band_steps", Json::array()}, {"fines", fines}, {"freq_hz", table}, {"integ_codes", integ_codes},
                  {"integ_ratio", integ_ratio}, {"up_ratio", 1.0104}, {"dn_ratio", 0.9898}};
  // The detector registers the e1 half of one period with the e0 half of the
  // next, so the e1 half arrives one ck0 period later.
  root["bbpd"] = {{"latency_e0_s", 0.92e-9}, {"latency_e1_s", 2.253e-9}};

  std::ofstream file(argv[1]);
  if (!file) {
    std::cerr << "model_nominal: cannot write " << argv[1] << '\n';
    return 2;
  }
  file << root.dump(1) << '\n';
  return file ? 0 : 2;
}
