// ============================================================================
// ring.hpp  ring frequency table and phase
// ============================================================================
#pragma once

#include <vector>

#include "params.hpp"

namespace datcor {

// Linear in each code between table points, and extended along the end
// segment beyond them.
double interpolate_codes(const std::vector<int>& codes, const std::vector<double>& values, double code);

// Polynomial through the four table points around the code (a cubic), or
// through all of them when the table holds fewer, so that the bend between
// points is followed. Beyond the table the end polynomial is extended.
double interpolate_bend(const std::vector<int>& codes, const std::vector<double>& values, double code);

class RingTable {
 public:
  explicit RingTable(const Params& params);

  // ck0 frequency at integ 32 with up and dn low, read over fine and then
  // over the grid bands of the band's own segment, or a listed point
  double frequency(double band, double fine) const;
  double integ_ratio(double integ) const;

  // Every code of 5-bit band, 8-bit fine and 6-bit integ, precomputed.
  // Throws on a code that a partial table does not hold.
  double lookup(int band, int fine, int integ) const;

 private:
  bool held(double band) const;

  const Params& params_;
  std::vector<double> band_fine_;
  std::vector<double> integ_;
};

enum class Drive { none, up, dn };

// Phase in ck0 periods; the frequency is constant between updates.
class RingPhase {
 public:
  RingPhase(double start_cycles, double start_time) : cycle_(0), fraction_(start_cycles), time_(start_time) {}

  void advance(double time);
  void set_frequency(double time, double hz);
  double frequency() const { return frequency_; }

  // Time at which the phase reaches the given fraction of the current
  // cycle plus cycles more.
  double time_of(long cycles, double fraction) const;

  long cycle() const { return cycle_; }
  double fraction() const { return fraction_; }
  double phase() const { return cycle_ + fraction_; }
  double phase_at(double time) const { return cycle_ + fraction_ + frequency_ * (time - time_); }
  void next_cycle() { ++cycle_; fraction_ -= 1.0; }

 private:
  long cycle_;
  double fraction_;
  double time_;
  double frequency_ = 0.0;
};

}  // namespace datcor
