// ============================================================================
// simulation.cpp  bit-by-bit lane model around the logic
// ============================================================================
#include "simulation.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace datcor {

namespace {

constexpr std::size_t alignment_bits = 256;
constexpr std::size_t alignment_errors = alignment_bits / 8;
constexpr int register_timeout_events = 100000;
constexpr int trace_read_interval = 64;

}  // namespace

// ----------------------------------------------------------------------------
// Error counter
// ----------------------------------------------------------------------------
void ErrorCounter::clear() {
  compared = 0;
  errors = 0;
  alignments = 0;
  realign();
}

void ErrorCounter::receive(int bit, std::int64_t estimate, const SentHistory& sent) {
  if (!aligned_) {
    pending_.emplace_back(bit, estimate);
    if (pending_.size() == alignment_bits) align(sent);
    return;
  }
  ++compared;
  if (!sent.holds(next_sent_) || sent.at(next_sent_) != bit) ++errors;
  ++next_sent_;
}

void ErrorCounter::align(const SentHistory& sent) {
  std::size_t best_errors = std::numeric_limits<std::size_t>::max();
  std::int64_t best_base = 0;

  // nearest candidates first, so a tie keeps the smaller shift
  const int reach = std::max(search_back_, search_ahead_);
  for (int r = 0; r <= reach; ++r) {
    const int shifts[2] = {-r, r};
    for (int k = 0; k < (r == 0 ? 1 : 2); ++k) {
      const int shift = shifts[k];
      if (shift > search_ahead_ || shift < -search_back_) continue;
      const std::int64_t base = pending_.front().second + shift;
      std::size_t count = 0;
      for (std::size_t i = 0; i < pending_.size() && count < best_errors; ++i) {
        const std::int64_t index = base + static_cast<std::int64_t>(i);
        if (!sent.holds(index) || sent.at(index) != pending_[i].first) ++count;
      }
      if (count < best_errors) {
        best_errors = count;
        best_base = base;
      }
    }
  }

  // Bits that never align count as errors, so a dead link cannot pass.
  if (best_errors <= alignment_errors) {
    aligned_ = true;
    ++alignments;
    compared += pending_.size();
    errors += best_errors;
    next_sent_ = best_base + static_cast<std::int64_t>(pending_.size());
    pending_.clear();
    return;
  }
  const std::size_t dropped = alignment_bits / 4;
  compared += dropped;
  errors += dropped;
  pending_.erase(pending_.begin(), pending_.begin() + dropped);
}

// ----------------------------------------------------------------------------
// Set-up
// ----------------------------------------------------------------------------
Simulation::Simulation(const Params& params, std::unique_ptr<Logic> logic, const SimOptions& options)
    : params_(params),
      options_(options),
      logic_(std::move(logic)),
      frontend_(params, options.steps_per_ui),
      source_(1.0 / (16 * params.reference_hz), options.jitter_seed),
      table_(params),
      ring_phase_(options.start_phase - std::floor(options.start_phase), 0.0) {
  if (!logic_) throw std::runtime_error("simulation needs a logic");
  edge_fraction_ = {0.0, params.ck90_ui / 2, params.ck180_ui / 2, params.ck270_ui / 2, 1.0};
  next_edge_ = 1;
  while (next_edge_ < 4 && edge_fraction_[next_edge_] <= ring_phase_.fraction()) ++next_edge_;
  reference_half_ = 0.5 / params.reference_hz;

  logic_->set_reset(true);
  logic_->set_register_port(0, 0, false);
  logic_->set_word_inputs(0, 0, 0);
  logic_->ref_clk(false);
  logic_->word_clk(false);
  outputs_ = logic_->outputs();
  update_frequency(0.0);
}

Simulation::~Simulation() = default;

void Simulation::set_pattern(SourceMode mode, int order, std::uint64_t seed) {
  source_.set_pattern(mode, order, seed);
}

void Simulation::set_ppm(double ppm) {
  ppm_ = ppm;
  source_.set_ui(1.0 / (16 * params_.reference_hz * (1 + ppm * 1e-6)));
}

void Simulation::set_data_phase_offset(double seconds) {
  if (!(std::fabs(seconds) <= 0.75 * params_.ui)) throw std::runtime_error("data phase offset must lie within 0.75 UI");
  data_phase_offset_ = seconds;
}

void Simulation::set_table_scale(double factor) {
  if (!(factor > 0)) throw std::runtime_error("table scale must be positive");
  scale_ = factor;
  ramping_ = false;
  update_frequency(time_);
}

void Simulation::ramp_table_scale(double target, double duration_s) {
  if (!(target > 0) || !(duration_s > 0)) throw std::runtime_error("ramp needs a positive target and duration");
  ramp_from_ = scale_;
  ramp_to_ = target;
  ramp_start_ = time_;
  ramp_end_ = time_ + duration_s;
  ramping_ = true;
}

void Simulation::count_from(CountFrom source) {
  count_from_ = source;
  counter_ = source == CountFrom::words ? ErrorCounter(200, 8) : ErrorCounter(40, 8);
  unlocked_bits_ = 0;
  lock_losses_ = 0;
  ever_locked_ = source == CountFrom::words && outputs_.lock;
  was_locked_ = outputs_.lock;
}

void Simulation::reset(double hold_s) {
  logic_->set_reset(true);
  read_logic(time_);
  reset_released_ = false;
  options_.reset_release_s = time_ + hold_s;
}

// ----------------------------------------------------------------------------
// Registers
// ----------------------------------------------------------------------------
void Simulation::write_register(int address, int value) {
  if (!logic_->has_registers()) throw std::runtime_error("this logic has no register port");
  RegisterAccess access{true, address, value};
  complete(access);
}

int Simulation::read_register(int address) {
  if (!logic_->has_registers()) throw std::runtime_error("this logic has no register port");
  RegisterAccess access{false, address, 0};
  complete(access);
  return access.result;
}

// Runs until the access is done; every event counts toward the limit.
void Simulation::complete(RegisterAccess& access) {
  register_queue_.push_back(&access);
  for (int i = 0; i < register_timeout_events && !access.done; ++i) next_event(std::numeric_limits<double>::infinity());
  if (!access.done) {
    register_queue_.erase(std::find(register_queue_.begin(), register_queue_.end(), &access));
    throw std::runtime_error("register access did not complete");
  }
}

// ----------------------------------------------------------------------------
// Running
// ----------------------------------------------------------------------------
void Simulation::run_for(double seconds) {
  const double end = time_ + seconds;
  while (time_ < end) next_event(end);
}

bool Simulation::run_until(const std::function<bool(const Simulation&)>& done, std::uint64_t max_bits) {
  const double end = time_ + max_bits * source_.ui();
  long checked = reference_edges_;
  if (done(*this)) return true;
  while (time_ < end) {
    next_event(end);
    if (reference_edges_ != checked) {
      checked = reference_edges_;
      if (done(*this)) return true;
    }
  }
  return false;
}

// One event, or a move to limit when none comes before it.
void Simulation::next_event(double limit) {
  const double ring_time = ring_phase_.time_of(0, edge_fraction_[next_edge_]);
  const double reference_time = (reference_edges_ + 0.5) * reference_half_;
  const double infinity = std::numeric_limits<double>::infinity();
  const double e0_time = half_queue_[0].empty() ? infinity : half_queue_[0].front().first;
  const double e1_time = half_queue_[1].empty() ? infinity : half_queue_[1].front().first;
  const int half = e1_time < e0_time ? 1 : 0;
  const double drive_time = std::min(e0_time, e1_time);
  const double first = std::min({ring_time, reference_time, drive_time});
  if (first > limit) {
    time_ = limit;
    return;
  }
  time_ = first;

  if (first == drive_time) {
    half_[half] = half_queue_[half].front().second;
    half_queue_[half].pop_front();
    drive_ = combine(half_[0], half_[1]);
    update_frequency(first);
  } else if (first == reference_time) {
    reference_edge(first);
  } else {
    clock_edge(next_edge_, first);
  }
}

// ----------------------------------------------------------------------------
// Analog part and samplers
// ----------------------------------------------------------------------------
void Simulation::analog_to(double time) {
  while (frontend_.grid_time() < time) {
    const double next = frontend_.next_grid_time();
    while (source_.peek().edge <= next) {
      const DataSource::Bit bit = source_.pop();
      sent_.push(bit.intended);
      if (bit.sent != last_sent_) {
        frontend_.add_transition(std::max(bit.edge, frontend_.grid_time()), bit.sent ? 1 : -1);
        last_sent_ = bit.sent;
      }
    }
    frontend_.step();
  }
}

int Simulation::sample(Sampler sampler, double time) {
  analog_to(time + frontend_.dt());
  double rising = params_.sampler_rising[sampler];
  double falling = params_.sampler_falling[sampler];
  if (sampler == Sampler::mon) {
    // Without measured thresholds the monitor bit stays low. Only the
    // margin scan reads it.
    if (!params_.has_monitor()) return 0;
    const int code = std::clamp(outputs_.mon_code, 0, 63);
    rising = params_.monitor_rising[code];
    falling = params_.monitor_falling[code];
  }
  const int decision =
      latch_decision(frontend_.summer(time) - offset_[sampler], rising, falling, decision_[sampler]);
  decision_[sampler] = decision;
  return decision;
}

void Simulation::clock_edge(int which, double time) {
  ring_phase_.advance(time);
  const double at = time + params_.aperture;

  if (which == 4) {
    ring_phase_.next_cycle();
    next_edge_ = 1;
    ++ck0_edges_;
    Period next;
    next.d0 = sample(Sampler::d0, at + data_phase_offset_);
    next.mon = sample(Sampler::mon, at);

    // the period just ended votes with the new d0
    if (have_previous_) {
      const HalfVote first = half_vote(current_.d0, current_.e0, current_.d1);
      const HalfVote second = half_vote(current_.d1, current_.e1, next.d0);
      const Drive vote = combine(first, second);
      if (vote == Drive::up) ++votes_up_;
      if (vote == Drive::dn) ++votes_dn_;
      half_queue_[0].emplace_back(time + params_.bbpd_latency_e0, first);
      half_queue_[1].emplace_back(time + params_.bbpd_latency_e1, second);

      if (count_from_ == CountFrom::samplers) {
        const std::int64_t estimate = static_cast<std::int64_t>(std::floor(time / source_.ui())) - 2;
        counter_.receive(current_.d0, estimate, sent_);
        counter_.receive(current_.d1, estimate + 1, sent_);
      }

      word_periods_[ck0_edges_ % 4] = current_;
      if (ck0_edges_ % 4 == 0) word_delivery(time);
    }
    current_ = next;
    have_previous_ = true;
    return;
  }

  if (which == 1) current_.e0 = sample(Sampler::e0, at);
  if (which == 2) current_.d1 = sample(Sampler::d1, at + data_phase_offset_);
  if (which == 3) current_.e1 = sample(Sampler::e1, at);
  ++next_edge_;
}

// ----------------------------------------------------------------------------
// Logic
// ----------------------------------------------------------------------------
// The four periods that ended last, the earliest in bit 0.
void Simulation::word_delivery(double time) {
  std::uint8_t data = 0;
  std::uint8_t edge = 0;
  std::uint8_t monitor = 0;
  for (int i = 0; i < 4; ++i) {
    const Period& p = word_periods_[(ck0_edges_ + 1 + i) % 4];
    data |= (p.d0 << (2 * i)) | (p.d1 << (2 * i + 1));
    edge |= (p.e0 << (2 * i)) | (p.e1 << (2 * i + 1));
    monitor |= p.mon << i;
  }
  logic_->set_word_inputs(data, edge, monitor);
  word_level_ = !word_level_;
  logic_->word_clk(word_level_);
  read_logic(time);

  if (word_level_ && count_from_ == CountFrom::words && outputs_.rx_valid) {
    const std::int64_t estimate = static_cast<std::int64_t>(std::floor(time / source_.ui())) - 16;
    for (int i = 0; i < 16; ++i) counter_.receive((outputs_.rx_word >> i) & 1, estimate + i, sent_);
  }
}

void Simulation::reference_edge(double time) {
  const bool rising = reference_edges_ % 2 == 1;
  ++reference_edges_;

  if (!rising && !reset_released_ && time >= options_.reset_release_s) {
    logic_->set_reset(false);
    reset_released_ = true;
    options_.reset_release_s = time;
  }

  if (rising && ramping_) {
    const double fraction = std::clamp((time - ramp_start_) / (ramp_end_ - ramp_start_), 0.0, 1.0);
    scale_ = ramp_from_ + fraction * (ramp_to_ - ramp_from_);
    if (fraction >= 1) ramping_ = false;
    update_frequency(time);
  }

  // register port: set on a falling edge, taken on the rising one, read
  // back and released on the next falling edge
  if (!register_queue_.empty()) {
    RegisterAccess& access = *register_queue_.front();
    if (!rising && access.stage == 0) {
      logic_->set_register_port(access.address, access.data, access.write);
      access.stage = 1;
    } else if (rising && access.stage == 1) {
      access.stage = 2;
    } else if (!rising && access.stage == 2) {
      access.result = logic_->outputs().reg_rdata;
      logic_->set_register_port(access.address, 0, false);
      access.done = true;
      register_queue_.pop_front();
    }
  }

  logic_->ref_clk(rising);
  read_logic(time);

  // trace
  if (trace_.is_open() && rising) {
    if (trace_status_address_ >= 0 && !trace_read_busy_ && register_queue_.empty() &&
        (reference_edges_ / 2) % trace_read_interval == 0) {
      trace_read_ = RegisterAccess{false, trace_status_address_, 0};
      register_queue_.push_back(&trace_read_);
      trace_read_busy_ = true;
    }
    if (trace_read_busy_ && trace_read_.done) {
      trace_state_ = trace_read_.result & trace_state_mask_;
      trace_read_busy_ = false;
    }
    const TracePoint point{time, outputs_.band, outputs_.fine, outputs_.integ, trace_state_, outputs_.lock};
    if (point.band != trace_last_.band || point.fine != trace_last_.fine || point.integ != trace_last_.integ ||
        point.state != trace_last_.state || point.lock != trace_last_.lock) {
      trace_ << point.time_s * 1e6 << ',' << point.band << ',' << point.fine << ',' << point.integ << ','
             << point.state << ',' << point.lock << '\n';
      trace_last_ = point;
    }
  }
}

void Simulation::read_logic(double time) {
  const LogicOutputs before = outputs_;
  outputs_ = logic_->outputs();
  if (outputs_.band != before.band || outputs_.fine != before.fine || outputs_.integ != before.integ ||
      outputs_.pd_en != before.pd_en)
    update_frequency(time);

  // lock losses while counting words
  if (count_from_ == CountFrom::words) {
    if (outputs_.lock && !was_locked_) {
      if (ever_locked_) unlocked_bits_ += sent_.count() - bits_at_unlock_;
      ever_locked_ = true;
      counter_.realign();
    } else if (!outputs_.lock && was_locked_) {
      ++lock_losses_;
      bits_at_unlock_ = sent_.count();
    }
  }
  was_locked_ = outputs_.lock;
}

void Simulation::update_frequency(double time) {
  double ratio = 1.0;
  if (outputs_.pd_en && drive_ == Drive::up) ratio = params_.up_ratio;
  if (outputs_.pd_en && drive_ == Drive::dn) ratio = params_.dn_ratio;
  ring_phase_.set_frequency(time, table_.lookup(outputs_.band, outputs_.fine, outputs_.integ) * scale_ * ratio);
}

std::uint64_t Simulation::unlocked_bits() const {
  if (count_from_ == CountFrom::words && ever_locked_ && !outputs_.lock)
    return unlocked_bits_ + (sent_.count() - bits_at_unlock_);
  return unlocked_bits_;
}

void Simulation::open_trace(const std::string& path, int status_address, int state_mask) {
  trace_.open(path);
  if (!trace_) throw std::runtime_error("cannot write trace file " + path);
  trace_ << "time_us,band,fine,integ,state,lock\n";
  trace_status_address_ = logic_->has_registers() ? status_address : -1;
  trace_state_mask_ = state_mask;
}

}  // namespace datcor
