// ============================================================================
// source.cpp  far-end data source with jitter
// ============================================================================
#include "source.hpp"

#include <cmath>
#include <stdexcept>
#include <string>

namespace datcor {

Lfsr::Lfsr(int order, std::uint64_t seed) : order_(order) {
  switch (order) {
    case 7:  tap_ = 6;  break;
    case 15: tap_ = 14; break;
    case 31: tap_ = 28; break;
    default: throw std::runtime_error("PRBS order must be 7, 15 or 31, not " + std::to_string(order));
  }
  mask_ = (std::uint64_t{1} << order) - 1;
  if (seed == 0 || seed > mask_)
    throw std::runtime_error("PRBS" + std::to_string(order) + " seed must be non-zero and below 2^" +
                             std::to_string(order));
  state_ = seed;
}

int Lfsr::next() {
  const int bit = static_cast<int>((state_ >> (order_ - 1)) & 1);
  const std::uint64_t feedback = ((state_ >> (order_ - 1)) ^ (state_ >> (tap_ - 1))) & 1;
  state_ = ((state_ << 1) | feedback) & mask_;
  return bit;
}

// ----------------------------------------------------------------------------
// Source
// ----------------------------------------------------------------------------
DataSource::DataSource(double ui, std::uint64_t jitter_seed) : ui_(ui), jitter_random_(jitter_seed) {
  if (!(ui > 0)) throw std::runtime_error("source UI must be positive");
  prepare();
}

void DataSource::set_pattern(SourceMode mode, int order, std::uint64_t seed) {
  if (mode == SourceMode::runs) throw std::runtime_error("runs are set by their length");
  mode_ = mode;
  if (mode == SourceMode::prbs) lfsr_ = Lfsr(order, seed);
  if (mode == SourceMode::payload) payload_random_.seed(seed);

  // the bit already drawn is replaced
  next_.intended = draw();
  next_.sent = next_.intended ^ (inverted(next_.index) ? 1 : 0);
}

void DataSource::set_runs(int length) {
  if (length < 1) throw std::runtime_error("run length must be at least 1, not " + std::to_string(length));
  mode_ = SourceMode::runs;
  run_length_ = length;
  run_position_ = 0;
  run_level_ = 0;
  next_.intended = draw();
  next_.sent = next_.intended ^ (inverted(next_.index) ? 1 : 0);
}

void DataSource::set_ui(double ui) {
  if (!(ui > 0)) throw std::runtime_error("source UI must be positive");
  base_time_ += (next_.index - base_index_) * ui_;
  base_index_ = next_.index;
  ui_ = ui;
  place_edge();
}

void DataSource::inject_error(std::uint64_t index) {
  if (index < next_.index) throw std::runtime_error("bit " + std::to_string(index) + " was already sent");
  error_indices_.insert(index);
  next_.sent = next_.intended ^ (inverted(next_.index) ? 1 : 0);
}

bool DataSource::inverted(std::uint64_t index) {
  while (!error_indices_.empty() && *error_indices_.begin() < index) error_indices_.erase(error_indices_.begin());
  return !error_indices_.empty() && *error_indices_.begin() == index;
}

int DataSource::draw() {
  switch (mode_) {
    case SourceMode::prbs:    return lfsr_.next();
    case SourceMode::payload: return static_cast<int>(payload_random_() >> 63);
    case SourceMode::silent:  return 0;
    case SourceMode::runs: {
      const int bit = run_level_;
      if (++run_position_ == run_length_) {
        run_position_ = 0;
        run_level_ ^= 1;
      }
      return bit;
    }
  }
  return 0;
}

void DataSource::place_edge() {
  const double nominal = base_time_ + (next_.index - base_index_) * ui_;
  const double sj = 0.5 * jitter_.sj_uipp * ui_ * std::sin(2 * M_PI * jitter_.sj_hz * nominal);
  next_.edge = nominal + sj + jitter_.rj_ui_rms * ui_ * next_gauss_;
}

// One normal draw a bit, used or not, so the jitter of bit k depends on the
// seed and k alone.
void DataSource::prepare() {
  next_gauss_ = gauss_(jitter_random_);
  place_edge();
  next_.intended = draw();
  next_.sent = next_.intended ^ (inverted(next_.index) ? 1 : 0);
}

DataSource::Bit DataSource::pop() {
  const Bit bit = next_;
  ++next_.index;
  prepare();
  return bit;
}

}  // namespace datcor
