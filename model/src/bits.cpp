// ============================================================================
// bits.cpp  sampled bit streams and their comparison
// ============================================================================
#include "bits.hpp"

#include <algorithm>
#include <cstdlib>
#include <fstream>
#include <stdexcept>

#include "edges.hpp"

namespace datcor {

// ----------------------------------------------------------------------------
// Bit files
// ----------------------------------------------------------------------------
std::vector<int> read_bits(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw std::runtime_error("cannot open bit file '" + path + "'");

  std::vector<int> bits;
  std::string line;
  std::size_t line_number = 0;
  while (std::getline(file, line)) {
    ++line_number;
    const auto first = line.find_first_not_of(" \t\r");
    if (first == std::string::npos) continue;
    const auto last = line.find_last_not_of(" \t\r");
    const std::string word = line.substr(first, last - first + 1);
    if (word != "0" && word != "1")
      throw std::runtime_error(path + ":" + std::to_string(line_number) + ": not a bit: '" + word + "'");
    bits.push_back(word == "1");
  }
  if (bits.empty()) throw std::runtime_error("bit file '" + path + "' holds no bits");
  return bits;
}

void write_bits(const std::string& path, const std::vector<int>& bits) {
  std::ofstream file(path);
  if (!file) throw std::runtime_error("cannot write bit file '" + path + "'");
  for (int bit : bits) file << (bit ? '1' : '0') << '\n';
  if (!file) throw std::runtime_error("failed writing bit file '" + path + "'");
}

// ----------------------------------------------------------------------------
// Sampling
// ----------------------------------------------------------------------------
Samples sample_bits(const Waveform& wave, const std::string& clock, double vth, double delay,
                    double from, const std::vector<std::string>& signals) {
  if (signals.empty()) throw std::runtime_error("no signals to sample");
  std::vector<const std::vector<double>*> columns;
  for (const auto& name : signals) columns.push_back(&wave.column(name));
  if (from < wave.scale.front() || from >= wave.scale.back())
    throw std::runtime_error("start time lies outside the data");

  Samples samples;
  const double end = wave.scale.back();
  for (double edge : crossings(wave, clock, vth, Direction::rising, from, end)) {
    const double at = edge + delay;
    if (at > end) break;
    for (const auto* column : columns) samples.bits.push_back(interpolate(wave.scale, *column, at) > vth);
    ++samples.edges;
  }
  if (samples.edges == 0) throw std::runtime_error("no rising crossing of " + clock + " after the start");
  return samples;
}

// ----------------------------------------------------------------------------
// Comparison
// ----------------------------------------------------------------------------
Comparison compare_bits(const std::vector<int>& d0, const std::vector<int>& d1,
                        const std::vector<int>& sent, std::size_t skip, std::size_t count) {
  if (count == 0) throw std::runtime_error("count must be positive");
  if (sent.size() < skip + count) throw std::runtime_error("sent list is shorter than skip plus count");
  if (d0.empty() || d1.empty()) throw std::runtime_error("a received stream is empty");

  const long length = 2 * static_cast<long>(std::max(d0.size(), d1.size()));
  auto received = [&](long i) {
    const long m = i / 2;
    const std::vector<int>& stream = (i % 2) ? d1 : d0;
    return m < static_cast<long>(stream.size()) ? stream[m] : -1;
  };

  // Uncovered bits are ranked as errors so that a short overlap never wins.
  Comparison best;
  std::size_t best_score = count + 1;
  for (long latency = -static_cast<long>(skip + count); latency < length; ++latency) {
    Comparison trial;
    trial.latency = latency;
    trial.first_index = -1;
    for (std::size_t j = skip; j < skip + count; ++j) {
      const long i = static_cast<long>(j) + latency;
      if (i < 0) continue;
      const int bit = received(i);
      if (bit < 0) continue;
      if (trial.first_index < 0) trial.first_index = i;
      ++trial.compared;
      if (bit != sent[j]) ++trial.errors;
    }
    if (trial.compared == 0) continue;
    const std::size_t score = trial.errors + (count - trial.compared);
    if (score < best_score) {
      best = trial;
      best_score = score;
    }
  }
  if (best_score > count) throw std::runtime_error("received streams do not overlap the compared bits");
  return best;
}

}  // namespace datcor
