// ============================================================================
// test_model_bathtub.cpp  sampler phase bathtub and monitor counts
// ============================================================================
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include <sys/wait.h>

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "modes.hpp"

using Catch::Matchers::WithinAbs;

namespace {

const std::string nominal_path = std::string(CASES_DIR) + "/model_nominal.json";

datcor::BathtubStep step_at(double offset_ui, std::uint64_t errors) {
  datcor::BathtubStep step;
  step.offset_ui = offset_ui;
  step.locked = true;
  step.errors = errors;
  step.compared = 1000;
  return step;
}

struct Command {
  int exit_code = -1;
  std::map<std::string, double> figures;
  std::vector<std::string> steps;
};

Command run_model(const std::string& arguments, const std::string& name) {
  const std::string output = std::string(OUTPUT_DIR) + "/" + name + ".txt";
  const std::string command = std::string(OUTPUT_DIR) + "/datcor_model " + arguments + " > " + output + " 2>&1";
  const int status = std::system(command.c_str());
  Command result;
  if (status != -1 && WIFEXITED(status)) result.exit_code = WEXITSTATUS(status);
  std::ifstream file(output);
  std::string line;
  while (std::getline(file, line)) {
    const auto equals = line.find(" = ");
    if (equals == std::string::npos) continue;
    const std::string key = line.substr(0, equals);
    if (key == "bathtub_step" || key == "monitor_step")
      result.steps.push_back(key + " " + line.substr(equals + 3));
    else
      result.figures[key] = std::stod(line.substr(equals + 3));
  }
  return result;
}

}  // namespace

// ----------------------------------------------------------------------------
// Offsets and opening
// ----------------------------------------------------------------------------
TEST_CASE("bathtub offsets span both sides with the centre", "[model][bathtub]") {
  const std::vector<double> offsets = datcor::bathtub_offsets(0.25, 0.5);
  REQUIRE(offsets.size() == 5);
  const double expected[] = {-0.5, -0.25, 0.0, 0.25, 0.5};
  for (std::size_t i = 0; i < offsets.size(); ++i) CHECK_THAT(offsets[i], WithinAbs(expected[i], 1e-12));
  CHECK(datcor::bathtub_offsets(1.0 / 32, 0.5).size() == 33);

  CHECK_THROWS_AS(datcor::bathtub_offsets(0.0, 0.5), std::runtime_error);
  CHECK_THROWS_AS(datcor::bathtub_offsets(-0.1, 0.5), std::runtime_error);
  CHECK_THROWS_AS(datcor::bathtub_offsets(0.25, 0.1), std::runtime_error);
  CHECK_THROWS_AS(datcor::bathtub_offsets(0.25, 1.0), std::runtime_error);
}

TEST_CASE("bathtub opening keeps each side's own edge in both mirror images", "[model][bathtub]") {
  // wider on the late side
  const std::vector<datcor::BathtubStep> late = {step_at(-0.5, 300), step_at(-0.25, 4), step_at(0.0, 0),
                                                 step_at(0.25, 0), step_at(0.5, 200)};
  const datcor::BathtubOpening late_opening = datcor::bathtub_opening(late);
  CHECK_THAT(late_opening.low_ui, WithinAbs(0.0, 1e-12));
  CHECK_THAT(late_opening.high_ui, WithinAbs(0.25, 1e-12));

  // wider on the early side
  const std::vector<datcor::BathtubStep> early = {step_at(-0.5, 200), step_at(-0.25, 0), step_at(0.0, 0),
                                                  step_at(0.25, 4), step_at(0.5, 300)};
  const datcor::BathtubOpening early_opening = datcor::bathtub_opening(early);
  CHECK_THAT(early_opening.low_ui, WithinAbs(-0.25, 1e-12));
  CHECK_THAT(early_opening.high_ui, WithinAbs(0.0, 1e-12));

  // an open step beyond a closed one does not widen the opening
  const std::vector<datcor::BathtubStep> island = {step_at(-0.5, 0), step_at(-0.25, 9), step_at(0.0, 0),
                                                   step_at(0.25, 0), step_at(0.5, 0)};
  CHECK_THAT(datcor::bathtub_opening(island).low_ui, WithinAbs(0.0, 1e-12));
  CHECK_THAT(datcor::bathtub_opening(island).high_ui, WithinAbs(0.5, 1e-12));
}

TEST_CASE("bathtub opening is shut by errors or a lost lock at the centre", "[model][bathtub]") {
  std::vector<datcor::BathtubStep> steps = {step_at(-0.25, 0), step_at(0.0, 1), step_at(0.25, 0)};
  CHECK_THAT(datcor::bathtub_opening(steps).low_ui, WithinAbs(0.0, 1e-12));
  CHECK_THAT(datcor::bathtub_opening(steps).high_ui, WithinAbs(0.0, 1e-12));

  steps[1].errors = 0;
  steps[1].locked = false;
  const datcor::BathtubOpening unlocked = datcor::bathtub_opening(steps);
  CHECK(unlocked.low_ui == 0.0);
  CHECK(unlocked.high_ui == 0.0);
}

TEST_CASE("bathtub opening refuses unsorted steps or a missing centre", "[model][bathtub]") {
  const std::vector<datcor::BathtubStep> unsorted = {step_at(0.25, 0), step_at(0.0, 0), step_at(-0.25, 0)};
  CHECK_THROWS_AS(datcor::bathtub_opening(unsorted), std::runtime_error);
  const std::vector<datcor::BathtubStep> no_centre = {step_at(-0.25, 0), step_at(0.25, 0)};
  CHECK_THROWS_AS(datcor::bathtub_opening(no_centre), std::runtime_error);
  CHECK_THROWS_AS(datcor::bathtub_opening({}), std::runtime_error);
}

// ----------------------------------------------------------------------------
// Lane steps
// ----------------------------------------------------------------------------
// The nominal tables give a summer eye of about 0.97 UI. With 0.02 UI rms of
// random jitter the centre must be clean, and errors must appear and grow
// toward each edge of the eye.
TEST_CASE("bathtub steps are clean at the centre and grow toward both edges", "[model][bathtub][logic]") {
  REQUIRE(datcor::verilated_logic_built());
  const datcor::Params params = datcor::load_params(nominal_path);
  datcor::LaneSetup setup;
  setup.rj_ui_rms = 0.02;
  datcor::Jitter jitter;
  jitter.rj_ui_rms = 0.02;
  constexpr std::uint64_t bits = 20000;

  const datcor::BathtubStep centre = datcor::bathtub_step(params, setup, jitter, 0.0, bits);
  REQUIRE(centre.locked);
  CHECK(centre.errors == 0);
  CHECK(centre.compared >= bits - 256);

  for (const double side : {-1.0, 1.0}) {
    const datcor::BathtubStep inner = datcor::bathtub_step(params, setup, jitter, side * 0.25, bits);
    const datcor::BathtubStep edge = datcor::bathtub_step(params, setup, jitter, side * 0.4375, bits);
    INFO("side " << side);
    CHECK(inner.errors == 0);
    CHECK(edge.errors > inner.errors);
    CHECK(edge.errors > bits / 100);
  }
}

// With equal thresholds on every sampler, d0 moved by ck90_ui decides at
// e0's own instant in the same ring cycle, and d0 moved back by
// 2 - ck270_ui decides at e1's instant in the cycle before. Each pair must
// agree in nearly every window where both hold those decisions, which fails
// for a swapped sign or an offset read in ring periods. A few may differ,
// because the proportional step moves the ring period by 1% between the
// two instants while the edge sampler sits on the crossing.
TEST_CASE("data phase offset moves d0 onto the edge samplers' instants", "[model][bathtub][logic]") {
  REQUIRE(datcor::verilated_logic_built());
  datcor::Params params = datcor::load_params(nominal_path);
  for (int sampler : {datcor::d0, datcor::e0, datcor::d1, datcor::e1}) {
    params.sampler_rising[sampler] = 0.0;
    params.sampler_falling[sampler] = 0.0;
  }
  const double e0_fraction = params.ck90_ui / 2;
  const double e1_fraction = params.ck270_ui / 2;

  struct Case {
    double offset_ui;
    int partner;
    double from, to;   // ring cycle fractions where d0 and its partner hold the same instant
  };
  const Case cases[] = {{params.ck90_ui, datcor::e0, e0_fraction + 0.01, 0.99},
                        {params.ck270_ui - 2.0, datcor::e1, 0.01, e1_fraction - 0.01}};
  for (const Case& item : cases) {
    INFO("offset " << item.offset_ui << " UI");
    auto lane = datcor::make_lane(params, datcor::LaneSetup{}, 1.0);
    REQUIRE(datcor::run_to_lock(*lane, datcor::sequencer_timeout_s).locked);
    lane->set_data_phase_offset(item.offset_ui * params.ui);
    lane->run_bits(64);

    int checked = 0, same = 0, other_same = 0;
    const int other = item.partner == datcor::e0 ? datcor::e1 : datcor::e0;
    for (int i = 0; i < 4000; ++i) {
      lane->run_for(0.37 * params.ui);
      const double fraction = lane->ring_phase() - std::floor(lane->ring_phase());
      if (fraction < item.from || fraction > item.to) continue;
      const auto& decision = lane->decisions();
      ++checked;
      same += decision[datcor::d0] == decision[item.partner] ? 1 : 0;
      other_same += decision[datcor::d0] == decision[other] ? 1 : 0;
    }
    REQUIRE(checked > 1000);
    UNSCOPED_INFO("same " << same << ", other " << other_same << " of " << checked);
    CHECK(same >= checked * 99 / 100);
    CHECK(other_same < checked * 3 / 4);
  }
}

TEST_CASE("monitor counts are clean near zero and read every code", "[model][bathtub][logic]") {
  REQUIRE(datcor::verilated_logic_built());
  const datcor::Params params = datcor::load_params(nominal_path);
  auto lane = datcor::make_lane(params, datcor::LaneSetup{}, 1.0);
  REQUIRE(datcor::run_to_lock(*lane, datcor::sequencer_timeout_s).locked);
  const std::vector<int> counts = datcor::monitor_counts(*lane);
  REQUIRE(counts.size() == 64);
  CHECK(counts[32] == 0);
  for (int count : counts) CHECK((count >= 0 && count <= 255));
}

// ----------------------------------------------------------------------------
// Command
// ----------------------------------------------------------------------------
// The open width in UI against the eye mode's width catches an offset read
// in the wrong unit, such as periods of the half-rate ring.
TEST_CASE("bathtub mode prints every step and an opening inside the summer eye", "[model][bathtub][logic]") {
  REQUIRE(datcor::verilated_logic_built());
  const Command eye = run_model("--params " + nominal_path + " --mode eye", "bathtub_eye");
  REQUIRE(eye.exit_code == 0);
  const Command run = run_model("--params " + nominal_path +
                                " --mode bathtub --step-bits 20000 --offset-step 0.0625 --sj 0,1e6",
                                "bathtub_nominal");
  REQUIRE(run.exit_code == 0);
  CHECK(run.steps.size() == 17);
  CHECK(run.steps.front().rfind("bathtub_step -0.5,", 0) == 0);
  CHECK(run.steps.back().rfind("bathtub_step 0.5,", 0) == 0);
  for (const char* name : {"bathtub_open_low_ui", "bathtub_open_high_ui", "bathtub_steps", "step_bits"})
    REQUIRE(run.figures.count(name));
  const double width = run.figures.at("bathtub_open_high_ui") - run.figures.at("bathtub_open_low_ui");
  CHECK(run.figures.at("bathtub_open_low_ui") < 0);
  CHECK(run.figures.at("bathtub_open_high_ui") > 0);
  CHECK(width < eye.figures.at("eye_width_ui"));
  CHECK(width > eye.figures.at("eye_width_ui") - 0.4);
}

TEST_CASE("bathtub mode refuses garbled offsets", "[model][bathtub]") {
  for (const char* option : {"--offset-step abc", "--offset-step 0", "--offset-step 0.75", "--offset-step 0.1x"}) {
    const Command run = run_model("--params " + nominal_path + " --mode bathtub " + option,
                                  "bathtub_garbled");
    INFO(option);
    CHECK(run.exit_code == 2);
    CHECK(run.steps.empty());
  }
  const Command wrong_mode = run_model("--params " + nominal_path + " --mode eye --offset-step 0.25",
                                       "bathtub_wrong_mode");
  CHECK(wrong_mode.exit_code == 2);
  const Command wrong_scan = run_model("--params " + nominal_path + " --mode bathtub --scan phase",
                                       "bathtub_wrong_scan");
  CHECK(wrong_scan.exit_code == 2);
}
