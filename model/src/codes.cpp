// ============================================================================
// codes.cpp  ring code table lookup
// ============================================================================
#include "codes.hpp"

#include <cmath>
#include <fstream>
#include <stdexcept>

#include <nlohmann/json.hpp>

namespace datcor {

std::vector<CodePoint> read_code_table(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw std::runtime_error("cannot open code table '" + path + "'");
  const nlohmann::json table = nlohmann::json::parse(file);

  const auto points = table.find("points");
  if (points == table.end() || !points->is_array() || points->empty())
    throw std::runtime_error("code table '" + path + "' has no list of points");

  std::vector<CodePoint> result;
  for (const auto& entry : *points) {
    if (!entry.is_object() || !entry.contains("band") || !entry.contains("fine") ||
        !entry.contains("freq_hz") || !entry["band"].is_number_integer() ||
        !entry["fine"].is_number_integer() || !entry["freq_hz"].is_number())
      throw std::runtime_error("code table '" + path + "' has a malformed point: " + entry.dump());
    CodePoint point;
    point.band = entry["band"].get<int>();
    point.fine = entry["fine"].get<int>();
    point.freq_hz = entry["freq_hz"].get<double>();
    if (!(point.freq_hz > 0)) throw std::runtime_error("code table point with a non-positive frequency");
    result.push_back(point);
  }
  return result;
}

const CodePoint& nearest_code(const std::vector<CodePoint>& points, double target_hz) {
  if (points.empty()) throw std::runtime_error("empty code table");
  if (!(target_hz > 0)) throw std::runtime_error("target frequency must be positive");
  const CodePoint* best = &points.front();
  for (const auto& point : points)
    if (std::fabs(point.freq_hz - target_hz) < std::fabs(best->freq_hz - target_hz)) best = &point;
  return *best;
}

const CodePoint& find_code(const std::vector<CodePoint>& points, int band, int fine) {
  for (const auto& point : points)
    if (point.band == band && point.fine == fine) return point;
  throw std::runtime_error("no point with band " + std::to_string(band) + " and fine " +
                           std::to_string(fine) + " in the code table");
}

}  // namespace datcor
