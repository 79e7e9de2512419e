// ============================================================================
// source.hpp  far-end data source with jitter
// ============================================================================
#pragma once

#include <cstdint>
#include <random>
#include <set>

namespace datcor {

enum class SourceMode { prbs, payload, silent, runs };

// PRBS7, 15 or 31 one bit at a time, the same sequence as prbs_bits.
class Lfsr {
 public:
  Lfsr(int order, std::uint64_t seed);
  int next();
  int order() const { return order_; }

 private:
  int order_;
  int tap_;
  std::uint64_t mask_;
  std::uint64_t state_;
};

struct Jitter {
  double sj_uipp   = 0.0;
  double sj_hz     = 1e6;
  double rj_ui_rms = 0.0;
};

// Bit k starts at k UI plus its jitter. Only changes of bit make transitions.
class DataSource {
 public:
  DataSource(double ui, std::uint64_t jitter_seed);

  void set_pattern(SourceMode mode, int order, std::uint64_t seed);
  // Runs of length zeros and ones in turn, so one transition every length
  // bits, starting with a run of zeros.
  void set_runs(int length);
  // The new UI applies from the next bit on.
  void set_ui(double ui);
  void set_jitter(const Jitter& jitter) {
    jitter_ = jitter;
    place_edge();
  }
  // The bit sent at this index is inverted; the intended bit is unchanged.
  // Any number of indices may be pending.
  void inject_error(std::uint64_t index);

  double ui() const { return ui_; }
  const Jitter& jitter() const { return jitter_; }

  // Next bit: its index, intended value, sent value and edge time.
  struct Bit {
    std::uint64_t index;
    int intended;
    int sent;
    double edge;
  };
  const Bit& peek() const { return next_; }
  Bit pop();

 private:
  int draw();
  void prepare();
  void place_edge();

  double ui_;
  double base_time_ = 0.0;
  std::uint64_t base_index_ = 0;
  Jitter jitter_;
  std::mt19937_64 jitter_random_;
  std::normal_distribution<double> gauss_{0.0, 1.0};

  SourceMode mode_ = SourceMode::prbs;
  Lfsr lfsr_{7, 0x7F};
  std::mt19937_64 payload_random_{1};
  int run_length_ = 1;
  int run_position_ = 0;
  int run_level_ = 0;
  std::set<std::uint64_t> error_indices_;
  bool inverted(std::uint64_t index);
  Bit next_{};
  double next_gauss_ = 0.0;
};

}  // namespace datcor
