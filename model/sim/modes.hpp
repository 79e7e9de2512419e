// ============================================================================
// modes.hpp  lock, tracking, tolerance, eye and margin runs
// ============================================================================
#pragma once

#include <cstdint>
#include <memory>
#include <string>
#include <vector>

#include "simulation.hpp"

namespace datcor {

// Register addresses and fields of datcor_logic used here
namespace reg {
constexpr int control      = 0x0;
constexpr int status       = 0x1;
constexpr int fine_hold    = 0x2;
constexpr int scan_control = 0x6;
constexpr int scan_low     = 0x7;
constexpr int scan_high    = 0x8;
constexpr int scan_count   = 0x9;
constexpr int scan_open_lo = 0xA;
constexpr int scan_open_hi = 0xB;
constexpr int fine         = 0xD;
constexpr int state_mask   = 0x07;
constexpr int status_lock  = 0x08;
constexpr int scan_busy    = 0x80;
constexpr int scan_done    = 0x40;
constexpr int scan_missing = 0x80;
}  // namespace reg

// Sequencer state from the status register (start 0 to wait 6)
int read_state(Simulation& lane);

struct LaneSetup {
  SimOptions options;
  double ppm       = 0.0;
  double rj_ui_rms = 0.0;
  std::uint64_t prbs_seed = 0x7F;
  std::string trace_path;
};

struct LockResult {
  bool locked    = false;
  bool timeout   = false;
  double time_us = 0.0;   // from reset release; the run's length when not locked
  int band = 0, fine = 0, integ = 0;
};

// A lane around the Verilated logic, sending PRBS7, with the table scaled.
std::unique_ptr<Simulation> make_lane(const Params& params, const LaneSetup& setup, double table_scale);

LockResult run_to_lock(Simulation& lane, double limit_s);

// Start and the time-outs of band, frequency, phase and check (1, 20, 70, 20
// and 10 us). The logic flags its time-out by then, so no later lock comes.
constexpr double sequencer_timeout_s = 121e-6;

// Table scales that put the target inside each band in turn (midway to the
// next band at the hold code) and then in the top quarter of a middle gap.
std::vector<double> band_scales(const Params& params, int hold_code);

// Lock runs counted together. A run not locked within the sequencer's
// time-out is a failure and counts at that time.
struct LockSweep {
  LockResult nominal;      // the run at scale 1
  double worst_us = 0.0;
  int runs        = 0;
  int failures    = 0;
  double bits     = 0.0;
  double cpu_s    = 0.0;

  void add(const LockResult& result);
};

// Lock at scale 1, then at each of band_scales at fine's hold code, every
// run stopped at the sequencer's time-out. Only the first run is traced.
LockSweep lock_sweep(const Params& params, const LaneSetup& setup);

struct TrackResult {
  bool locked = false;
  std::uint64_t errors = 0;
  std::uint64_t tracked_bits = 0;
  std::uint64_t lock_losses = 0;
  double cpu_s = 0.0;
  std::uint64_t bits = 0;
};

// Locks without sinusoidal jitter, starts it at one of its zero crossings,
// then counts received words against the sent bits over the given bits.
TrackResult track(Simulation& lane, const Jitter& jitter, std::uint64_t bits);

struct SummerEye {
  double width_ui  = 0.0;
  double height_v  = 0.0;
  double centre_s  = 0.0;   // driver edge (50 %) to eye centre of that bit
};

// From the front end alone with PRBS7 and no jitter.
SummerEye summer_eye(const Params& params, int steps_per_ui, std::size_t bits = 4000);

struct MarginScan {
  bool found     = false;
  int open_low   = 0;
  int open_high  = 0;
  double margin_v = 0.0;
};

// The logic's scan of mon_code 0 to 63 against D0 on a locked lane.
MarginScan margin_scan(Simulation& lane, const Params& params);

struct BathtubStep {
  double offset_ui = 0.0;
  bool locked      = false;
  std::uint64_t errors   = 0;
  std::uint64_t compared = 0;
};

// Locks with the data samplers on their edges, aligns the sampler count,
// then moves d0 and d1 by offset_ui and counts bits at the samplers.
BathtubStep bathtub_step(const Params& params, const LaneSetup& setup, const Jitter& jitter,
                         double offset_ui, std::uint64_t bits);

// Offsets from -reach_ui to +reach_ui in steps of step_ui, centre included.
std::vector<double> bathtub_offsets(double step_ui, double reach_ui);

// Widest run of error-free offsets around the centre, in UI (0 when the
// centre itself has errors). Steps must be sorted by offset.
struct BathtubOpening {
  double low_ui  = 0.0;
  double high_ui = 0.0;
};
BathtubOpening bathtub_opening(const std::vector<BathtubStep>& steps);

// Disagreements of the monitor with d0 at each code, one code a scan.
std::vector<int> monitor_counts(Simulation& lane);

}  // namespace datcor
