// ============================================================================
// clocks.cpp  ring clock frequency, quadrature, duty and phase
// ============================================================================
#include "clocks.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "edges.hpp"

namespace datcor {

namespace {

double mean_duty(const std::vector<double>& rises, const std::vector<double>& falls) {
  double sum = 0.0;
  std::size_t periods = 0;
  for (std::size_t k = 0; k + 1 < rises.size(); ++k) {
    const auto fall = std::upper_bound(falls.begin(), falls.end(), rises[k]);
    if (fall == falls.end() || *fall >= rises[k + 1]) continue;
    sum += (*fall - rises[k]) / (rises[k + 1] - rises[k]);
    ++periods;
  }
  if (periods == 0) throw std::runtime_error("no whole period with a falling edge");
  return 100.0 * sum / periods;
}

double mean_spacing(const std::vector<double>& from_edges, const std::vector<double>& to_edges) {
  double sum = 0.0;
  std::size_t count = 0;
  for (double t : from_edges) {
    const auto next = std::upper_bound(to_edges.begin(), to_edges.end(), t);
    if (next == to_edges.end()) break;
    sum += *next - t;
    ++count;
  }
  if (count == 0) throw std::runtime_error("no pair of successive clock edges in the window");
  return sum / count;
}

}  // namespace

// ----------------------------------------------------------------------------
// Quadrature clocks
// ----------------------------------------------------------------------------
Clocks measure_clocks(const Waveform& wave, const std::vector<std::string>& names, double vth,
                      double from, double to) {
  if (names.size() < 2) throw std::runtime_error("at least two clocks are needed");
  check_window(wave, from, to);

  std::vector<std::vector<double>> rises;
  std::vector<std::vector<double>> falls;
  for (const auto& name : names) {
    rises.push_back(crossings(wave, name, vth, Direction::rising, from, to));
    falls.push_back(crossings(wave, name, vth, Direction::falling, from, to));
    if (rises.back().size() < 3 || falls.back().size() < 2)
      throw std::runtime_error("clock " + name + " has fewer than two whole periods in the window");
  }

  Clocks clocks;
  const auto& ck0 = rises.front();
  const double period = (ck0.back() - ck0.front()) / (ck0.size() - 1);
  clocks.frequency_mhz = 1e-6 / period;
  clocks.ck0_first_rise_s = ck0.front();

  // Worst duty
  double worst = -1.0;
  for (std::size_t c = 0; c < names.size(); ++c) {
    const double duty = mean_duty(rises[c], falls[c]);
    if (std::fabs(duty - 50.0) > worst) {
      worst = std::fabs(duty - 50.0);
      clocks.duty_pct = duty;
    }
  }

  // Worst spacing around the ring of phases
  const double ideal = period / names.size();
  for (std::size_t c = 0; c < names.size(); ++c) {
    const double spacing = mean_spacing(rises[c], rises[(c + 1) % names.size()]);
    clocks.quadrature_error_ui =
        std::max(clocks.quadrature_error_ui, std::fabs(spacing - ideal) / (period / 2));
  }
  return clocks;
}

// ----------------------------------------------------------------------------
// Free-running ring
// ----------------------------------------------------------------------------
Ring measure_ring(const Waveform& wave, const std::string& name, double vth, double from,
                  std::size_t min_periods) {
  check_window(wave, from, wave.scale.back());
  if (min_periods < 1) throw std::runtime_error("at least one whole period is needed");
  const auto rises = crossings(wave, name, vth, Direction::rising, from, wave.scale.back());
  if (rises.size() < min_periods + 1)
    throw std::runtime_error("fewer than " + std::to_string(min_periods) + " whole periods of " + name +
                             " after the start");

  Ring ring;
  ring.periods = rises.size() - 1;
  ring.frequency_mhz = 1e-6 * ring.periods / (rises.back() - rises.front());
  return ring;
}

// ----------------------------------------------------------------------------
// Sampling phase
// ----------------------------------------------------------------------------
double phase_error(const Waveform& wave, const std::vector<std::string>& clocks, double vth,
                   double centre, double ui) {
  if (!(ui > 0)) throw std::runtime_error("ui must be positive");
  if (centre < wave.scale.front() || centre > wave.scale.back())
    throw std::runtime_error("centre time lies outside the data");

  double nearest = 0.0;
  bool found = false;
  for (const auto& name : clocks) {
    for (double edge : crossings(wave, name, vth, Direction::rising, wave.scale.front(), wave.scale.back())) {
      if (!found || std::fabs(edge - centre) < std::fabs(nearest - centre)) {
        nearest = edge;
        found = true;
      }
    }
  }
  if (!found) throw std::runtime_error("no rising clock crossing in the data");

  const double error = (nearest - centre) / ui;
  if (std::fabs(error) > 1.0) throw std::runtime_error("nearest clock edge is more than one UI away");
  return error;
}

}  // namespace datcor
