// ============================================================================
// params.cpp  model parameter file of one corner
// ============================================================================
#include "params.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include <nlohmann/json.hpp>

namespace datcor {

using nlohmann::json;

double SampledWave::at(double t) const {
  if (t <= 0) return t < 0 ? 0.0 : values.front();
  const double position = t / dt;
  const std::size_t index = static_cast<std::size_t>(position);
  if (index + 1 >= values.size()) return values.back();
  const double weight = position - index;
  return values[index] + weight * (values[index + 1] - values[index]);
}

bool Params::has_monitor() const {
  return monitor_rising.size() == 64 && monitor_falling.size() == 64;
}

double Params::monitor_mean(int code) const {
  require_monitor(*this);
  const int at = std::clamp(code, 0, 63);
  return (monitor_rising[at] + monitor_falling[at]) / 2;
}

void require_monitor(const Params& params) {
  if (!params.has_monitor())
    throw std::runtime_error("the parameter file holds no monitor thresholds; "
                             "the model bench writes them only when a margin scan is asked");
}

namespace {

const json& member(const json& object, const std::string& key, const std::string& where) {
  if (!object.is_object()) throw std::runtime_error(where + " is not an object");
  const auto found = object.find(key);
  if (found == object.end()) throw std::runtime_error("missing key " + where + "." + key);
  return *found;
}

double number(const json& object, const std::string& key, const std::string& where) {
  const json& value = member(object, key, where);
  if (!value.is_number()) throw std::runtime_error(where + "." + key + " is not a number");
  const double result = value.get<double>();
  if (!std::isfinite(result)) throw std::runtime_error(where + "." + key + " is not finite");
  return result;
}

std::string text(const json& object, const std::string& key, const std::string& where) {
  const json& value = member(object, key, where);
  if (!value.is_string()) throw std::runtime_error(where + "." + key + " is not a string");
  return value.get<std::string>();
}

std::vector<double> numbers(const json& value, const std::string& where) {
  if (!value.is_array() || value.empty()) throw std::runtime_error(where + " is not a list of numbers");
  std::vector<double> result;
  for (const auto& item : value) {
    if (!item.is_number()) throw std::runtime_error(where + " holds something other than a number");
    result.push_back(item.get<double>());
    if (!std::isfinite(result.back())) throw std::runtime_error(where + " holds a value that is not finite");
  }
  return result;
}

std::vector<int> codes(const json& value, const std::string& where) {
  if (!value.is_array() || value.empty()) throw std::runtime_error(where + " is not a list of codes");
  std::vector<int> result;
  for (const auto& item : value) {
    if (!item.is_number_integer()) throw std::runtime_error(where + " holds something other than an integer");
    result.push_back(item.get<int>());
    if (result.size() > 1 && result.back() <= result[result.size() - 2])
      throw std::runtime_error(where + " is not strictly increasing");
  }
  return result;
}

SampledWave wave(const json& object, const std::string& key, const std::string& where) {
  const std::string name = where + "." + key;
  const json& value = member(object, key, where);
  SampledWave result;
  result.dt = number(value, "dt_s", name);
  result.values = numbers(member(value, "values", name), name + ".values");
  if (!(result.dt > 0)) throw std::runtime_error(name + ".dt_s must be positive");
  if (result.values.size() < 2) throw std::runtime_error(name + " needs at least two samples");
  return result;
}

void require(bool condition, const std::string& message) {
  if (!condition) throw std::runtime_error(message);
}

// A latch holds its last decision, so its rising threshold lies above its
// falling one. A few millivolts the other way are read as measurement
// spread; more means the two were swapped.
constexpr double memory_spread_v = 0.005;
constexpr double memory_limit_v = 0.1;

void require_memory(double rising, double falling, const std::string& where) {
  require(rising - falling >= -memory_spread_v,
          where + ": the falling threshold lies above the rising one (swapped?)");
  require(rising - falling <= memory_limit_v, where + ": rising and falling thresholds lie over 100 mV apart");
}

}  // namespace

// ----------------------------------------------------------------------------
// Reading
// ----------------------------------------------------------------------------
Params parse_params(const std::string& content) {
  json root;
  try {
    root = json::parse(content);
  } catch (const json::parse_error& error) {
    throw std::runtime_error(std::string("parameter file is not valid JSON: ") + error.what());
  }
  if (!root.is_object()) throw std::runtime_error("parameter file is not a JSON object");

  Params p;

  // corner and rates
  const json& corner = member(root, "corner", "root");
  p.corner_name = text(corner, "name", "corner");
  p.process     = text(corner, "process", "corner");
  p.vdd         = number(corner, "vdd", "corner");
  p.temp_c      = number(corner, "temp_c", "corner");
  p.ui           = number(root, "ui_s", "root");
  p.reference_hz = number(root, "reference_hz", "root");
  require(p.ui > 0 && p.reference_hz > 0, "ui_s and reference_hz must be positive");

  // front end
  p.plate_to_preamp = wave(root, "plate_to_preamp", "root");
  require(p.plate_to_preamp.duration() >= 16 * p.ui * (1 - 1e-9), "plate_to_preamp must be at least 16 UI long");

  const json& preamp = member(root, "preamp", "root");
  p.preamp_limit  = number(preamp, "limit_v", "preamp");
  p.preamp_offset = number(preamp, "offset_v", "preamp");
  require(p.preamp_limit > 0, "preamp.limit_v must be positive");

  const json& hysteresis = member(root, "hysteresis", "root");
  p.hys_upper = number(hysteresis, "upper_v", "hysteresis");
  p.hys_lower = number(hysteresis, "lower_v", "hysteresis");
  p.hys_low   = number(hysteresis, "low_v", "hysteresis");
  p.hys_high  = number(hysteresis, "high_v", "hysteresis");
  p.hys_step  = wave(hysteresis, "step", "hysteresis");
  require(p.hys_upper > p.hys_lower, "hysteresis.upper_v must lie above lower_v");
  require(p.hys_high > p.hys_low, "hysteresis.high_v must lie above low_v");

  p.linear_step = wave(member(root, "linear", "root"), "step", "linear");

  const json& summer = member(root, "summer", "root");
  p.hys_gain    = number(summer, "hys_gain", "summer");
  p.lin_gain    = number(summer, "lin_gain", "summer");
  p.summer_step = wave(summer, "step", "summer");
  require(std::fabs(p.summer_step.final_value() - 1) < 0.05, "summer.step must settle to 1");

  // samplers and monitor
  const json& samplers = member(root, "samplers", "root");
  const json& rising = member(samplers, "rising_v", "samplers");
  const json& falling = member(samplers, "falling_v", "samplers");
  const char* names[4] = {"d0", "e0", "d1", "e1"};
  for (int i = 0; i < 4; ++i) {
    p.sampler_rising[i] = number(rising, names[i], "samplers.rising_v");
    p.sampler_falling[i] = number(falling, names[i], "samplers.falling_v");
    require_memory(p.sampler_rising[i], p.sampler_falling[i], std::string("sampler ") + names[i]);
  }
  p.aperture = number(samplers, "aperture_s", "samplers");
  require(std::fabs(p.aperture) < p.ui, "samplers.aperture_s must be below one UI");

  // The model bench measures the monitor only for a margin scan.
  if (root.is_object() && root.contains("monitor")) {
    const json& monitor = member(root, "monitor", "root");
    p.monitor_rising = numbers(member(monitor, "rising_v", "monitor"), "monitor.rising_v");
    p.monitor_falling = numbers(member(monitor, "falling_v", "monitor"), "monitor.falling_v");
    require(p.monitor_rising.size() == 64, "monitor.rising_v needs 64 values");
    require(p.monitor_falling.size() == 64, "monitor.falling_v needs 64 values");
    for (int code = 0; code < 64; ++code)
      require_memory(p.monitor_rising[code], p.monitor_falling[code], "monitor code " + std::to_string(code));
  }

  // clocks
  const json& clocks = member(root, "clocks", "root");
  p.ck90_ui  = number(clocks, "ck90_ui", "clocks");
  p.ck180_ui = number(clocks, "ck180_ui", "clocks");
  p.ck270_ui = number(clocks, "ck270_ui", "clocks");
  p.quadrature_error_ui = number(clocks, "quadrature_error_ui", "clocks");
  p.duty_pct = number(clocks, "duty_pct", "clocks");
  require(0 < p.ck90_ui && p.ck90_ui < p.ck180_ui && p.ck180_ui < p.ck270_ui && p.ck270_ui < 2,
          "clock positions must rise in order within one ck0 period (2 UI)");

  // ring
  const json& ring = member(root, "ring", "root");

  // A partial table may hold its points alone, with no grid band yet.
  const json& band_list = member(ring, "bands", "ring");
  const bool no_grid = ring.contains("points") && band_list.is_array() && band_list.empty();
  if (!no_grid) {
    p.bands = codes(band_list, "ring.bands");
    p.fines = codes(member(ring, "fines", "ring"), "ring.fines");
  }

  // An empty band_steps reads the whole grid as one segment.
  const json& steps = member(ring, "band_steps", "ring");
  require(steps.is_array(), "ring.band_steps must be a list of codes");
  if (!steps.empty()) {
    require(!no_grid, "ring.band_steps needs grid bands");
    p.band_steps = codes(steps, "ring.band_steps");
    require(p.band_steps.front() > p.bands.front() && p.band_steps.back() <= p.bands.back(),
            "ring.band_steps must lie within the grid's bands");
    for (std::size_t i = 0; i <= p.band_steps.size(); ++i) {
      const int low = i == 0 ? p.bands.front() : p.band_steps[i - 1];
      const int high = i == p.band_steps.size() ? p.bands.back() + 1 : p.band_steps[i];
      const auto held = std::count_if(p.bands.begin(), p.bands.end(), [&](int b) { return low <= b && b < high; });
      require(held >= 2, "ring.band_steps leave a segment with fewer than two grid bands");
    }
  }
  const json& table = member(ring, "freq_hz", "ring");
  require(table.is_array() && table.size() == p.bands.size(), "ring.freq_hz needs one row per band");
  for (const auto& row : table) {
    p.freq_hz.push_back(numbers(row, "ring.freq_hz row"));
    require(p.freq_hz.back().size() == p.fines.size(), "ring.freq_hz rows need one value per fine code");
    for (double f : p.freq_hz.back()) require(f > 0, "ring.freq_hz values must be positive");
  }
  if (ring.contains("points")) {
    const json& points = member(ring, "points", "ring");
    require(points.is_array() && !points.empty(), "ring.points must be a list of points");
    for (const auto& item : points) {
      Params::RingPoint point;
      const double band = number(item, "band", "ring.points");
      const double fine = number(item, "fine", "ring.points");
      point.freq_hz = number(item, "freq_hz", "ring.points");
      require(band == std::floor(band) && band >= 0 && band <= 31 && fine == std::floor(fine) && fine >= 0 &&
                  fine <= 255,
              "ring.points codes must be a band of 0 to 31 and a fine code of 0 to 255");
      require(point.freq_hz > 0, "ring.points values must be positive");
      point.band = static_cast<int>(band);
      point.fine = static_cast<int>(fine);
      for (const auto& other : p.ring_points)
        require(other.band != point.band || other.fine != point.fine, "ring.points holds a code twice");
      p.ring_points.push_back(point);
    }
  }
  p.integ_codes = codes(member(ring, "integ_codes", "ring"), "ring.integ_codes");
  p.integ_ratio = numbers(member(ring, "integ_ratio", "ring"), "ring.integ_ratio");
  require(p.integ_ratio.size() == p.integ_codes.size(), "ring.integ_ratio needs one value per integ code");
  for (double r : p.integ_ratio) require(r > 0.5 && r < 2, "ring.integ_ratio values must lie near 1");
  p.up_ratio = number(ring, "up_ratio", "ring");
  p.dn_ratio = number(ring, "dn_ratio", "ring");
  require(p.up_ratio > 1 && p.up_ratio < 1.2, "ring.up_ratio must lie a little above 1");
  require(p.dn_ratio < 1 && p.dn_ratio > 0.8, "ring.dn_ratio must lie a little below 1");

  const json& bbpd = member(root, "bbpd", "root");
  p.bbpd_latency_e0 = number(bbpd, "latency_e0_s", "bbpd");
  p.bbpd_latency_e1 = number(bbpd, "latency_e1_s", "bbpd");
  require(p.bbpd_latency_e0 >= 0 && p.bbpd_latency_e1 >= 0, "bbpd latencies must not be negative");
  return p;
}

Params load_params(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw std::runtime_error("cannot open parameter file " + path);
  std::stringstream content;
  content << file.rdbuf();
  try {
    return parse_params(content.str());
  } catch (const std::exception& error) {
    throw std::runtime_error(path + ": " + error.what());
  }
}

}  // namespace datcor
