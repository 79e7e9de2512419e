// ============================================================================
// simulation.hpp  bit-by-bit lane model around the logic
// ============================================================================
#pragma once

#include <array>
#include <cstdint>
#include <deque>
#include <fstream>
#include <functional>
#include <memory>
#include <string>
#include <vector>

#include "detector.hpp"
#include "frontend.hpp"
#include "logic.hpp"
#include "params.hpp"
#include "ring.hpp"
#include "source.hpp"

namespace datcor {

struct SimOptions {
  int steps_per_ui          = 16;
  double start_phase        = 0.37;     // ck0 phase at t = 0, in periods
  double reset_release_s    = 100e-9;
  std::uint64_t jitter_seed = 1;
};

// Intended bits by absolute index, the newest 2^20 kept.
class SentHistory {
 public:
  void push(int bit) { bits_[count_++ & mask] = static_cast<std::uint8_t>(bit); }
  std::uint64_t count() const { return count_; }
  bool holds(std::int64_t index) const {
    return index >= 0 && static_cast<std::uint64_t>(index) < count_ && count_ - index <= mask;
  }
  int at(std::int64_t index) const { return bits_[index & mask]; }

 private:
  static constexpr std::uint64_t mask = (1u << 20) - 1;
  std::vector<std::uint8_t> bits_ = std::vector<std::uint8_t>(mask + 1, 0);
  std::uint64_t count_ = 0;
};

// Received bits against the sent ones. The first 256 bits fix the latency
// by the fewest errors over a window of candidates; every later bit is
// compared at that latency, so a slip counts as errors.
class ErrorCounter {
 public:
  ErrorCounter(int search_back, int search_ahead) : search_back_(search_back), search_ahead_(search_ahead) {}

  // estimate is the sent index that the bit is expected near.
  void receive(int bit, std::int64_t estimate, const SentHistory& sent);
  void realign() { aligned_ = false; pending_.clear(); }
  void clear();

  std::uint64_t compared = 0;
  std::uint64_t errors = 0;
  std::uint64_t alignments = 0;
  bool aligned() const { return aligned_; }
  // Sent index that the next received bit is compared with.
  std::int64_t next_sent() const { return next_sent_; }

 private:
  void align(const SentHistory& sent);

  int search_back_;
  int search_ahead_;
  bool aligned_ = false;
  std::int64_t next_sent_ = 0;
  std::vector<std::pair<int, std::int64_t>> pending_;
};

enum class CountFrom { none, samplers, words };

struct TracePoint {
  double time_s;
  int band, fine, integ, state;
  bool lock;
};

// params must outlive the simulation.
class Simulation {
 public:
  Simulation(const Params& params, std::unique_ptr<Logic> logic, const SimOptions& options = {});
  ~Simulation();

  // far end
  void set_pattern(SourceMode mode, int order = 7, std::uint64_t seed = 0x7F);
  void set_runs(int length) { source_.set_runs(length); }
  void set_ppm(double ppm);
  void set_jitter(const Jitter& jitter) { source_.set_jitter(jitter); }
  void inject_error(std::uint64_t bit_index) { source_.inject_error(bit_index); }
  std::uint64_t bits_sent() const { return sent_.count(); }
  double ui_sent() const { return source_.ui(); }
  double ppm() const { return ppm_; }

  // ring and samplers
  void set_table_scale(double factor);
  void ramp_table_scale(double target, double duration_s);
  double table_scale() const { return scale_; }
  // shifts both thresholds of a sampler or the monitor
  void set_sampler_offset(Sampler sampler, double volts) { offset_[sampler] = volts; }
  // shifts d0 and d1 from their clock edges, but not e0, e1 or the monitor
  void set_data_phase_offset(double seconds);
  double data_phase_offset() const { return data_phase_offset_; }
  double ring_frequency() const { return ring_phase_.frequency(); }
  double ring_phase() const { return ring_phase_.phase_at(time_); }
  const RingTable& ring_table() const { return table_; }
  Drive drive() const { return drive_; }
  std::uint64_t votes_up() const { return votes_up_; }
  std::uint64_t votes_dn() const { return votes_dn_; }

  // logic
  Logic& logic() { return *logic_; }
  const LogicOutputs& outputs() const { return outputs_; }
  void write_register(int address, int value);
  int read_register(int address);
  double reset_release_time() const { return options_.reset_release_s; }
  // Asserts rst_n now; it is released on the first falling ref_clk edge
  // after hold_s.
  void reset(double hold_s);

  // running
  double time() const { return time_; }
  void run_for(double seconds);
  void run_bits(std::uint64_t bits) { run_for(bits * source_.ui()); }
  // Checked after every reference edge; false when max_bits pass first.
  bool run_until(const std::function<bool(const Simulation&)>& done, std::uint64_t max_bits);

  // bit errors
  void count_from(CountFrom source);
  const ErrorCounter& errors() const { return counter_; }
  void clear_errors() { counter_.clear(); }
  // Bits sent while unlocked after the first lock, when counting words.
  std::uint64_t unlocked_bits() const;
  std::uint64_t lock_losses() const { return lock_losses_; }

  // trace of codes and state, one row on each change
  void open_trace(const std::string& path, int status_address = -1, int state_mask = 0xFF);

  // last decisions of the four samplers and the monitor
  const std::array<int, sampler_count>& decisions() const { return decision_; }

 private:
  struct RegisterAccess {
    bool write;
    int address;
    int data;
    int result = -1;
    int stage = 0;
    bool done = false;
  };

  void complete(RegisterAccess& access);
  void next_event(double limit);
  void analog_to(double time);
  int sample(Sampler sampler, double time);
  void clock_edge(int which, double time);
  void reference_edge(double time);
  void read_logic(double time);
  void update_frequency(double time);
  void word_delivery(double time);

  const Params& params_;
  SimOptions options_;
  std::unique_ptr<Logic> logic_;
  LogicOutputs outputs_;

  FrontEnd frontend_;
  DataSource source_;
  SentHistory sent_;
  int last_sent_ = 0;
  double ppm_ = 0.0;

  RingTable table_;
  RingPhase ring_phase_;
  std::array<double, 5> edge_fraction_{};
  int next_edge_ = 1;
  double scale_ = 1.0;
  double ramp_from_ = 1.0, ramp_to_ = 1.0, ramp_start_ = 0.0, ramp_end_ = 0.0;
  bool ramping_ = false;

  std::array<double, sampler_count> offset_{};
  double data_phase_offset_ = 0.0;
  std::array<int, sampler_count> decision_{};
  struct Period { int d0 = 0, e0 = 0, d1 = 0, e1 = 0, mon = 0; };
  Period current_, previous_;
  bool have_previous_ = false;
  std::array<Period, 4> word_periods_{};
  long ck0_edges_ = 0;
  bool word_level_ = false;

  // half votes on their way to the ring, one queue for each half
  std::array<std::deque<std::pair<double, HalfVote>>, 2> half_queue_;
  std::array<HalfVote, 2> half_{};
  Drive drive_ = Drive::none;
  std::uint64_t votes_up_ = 0, votes_dn_ = 0;

  double time_ = 0.0;
  double reference_half_;
  long reference_edges_ = 0;
  bool reset_released_ = false;
  std::deque<RegisterAccess*> register_queue_;

  ErrorCounter counter_{40, 8};
  CountFrom count_from_ = CountFrom::none;
  bool was_locked_ = false;
  bool ever_locked_ = false;
  std::uint64_t unlocked_bits_ = 0;
  std::uint64_t lock_losses_ = 0;
  std::uint64_t bits_at_unlock_ = 0;

  std::ofstream trace_;
  int trace_status_address_ = -1;
  int trace_state_mask_ = 0xFF;
  TracePoint trace_last_{-1, -1, -1, -1, -1, false};
  int trace_state_ = -1;
  RegisterAccess trace_read_{false, 0, 0};
  bool trace_read_busy_ = false;
};

}  // namespace datcor
