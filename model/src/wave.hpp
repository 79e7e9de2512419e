// ============================================================================
// wave.hpp  ngspice wrdata waveform reader
// ============================================================================
#pragma once

#include <string>
#include <vector>

namespace datcor {

struct Waveform {
  std::vector<std::string> names;            // vector names after the scale
  std::vector<double> scale;                 // time or frequency, strictly increasing
  std::vector<std::vector<double>> columns;  // one per name, same length as scale

  const std::vector<double>& column(const std::string& name) const;
  double at(const std::string& name, double x) const;
};

// Names match case-insensitively and exactly as written (v(out_p), i(vdd)).
Waveform read_wrdata(const std::string& path);

// Writes the same layout back (scale name "time"), for decks and tests.
void write_wrdata(const std::string& path, const Waveform& wave);

// Linear interpolation of y over a strictly increasing x; throws outside x.
double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at);

}  // namespace datcor
