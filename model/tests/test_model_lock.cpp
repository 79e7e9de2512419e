// ============================================================================
// test_model_lock.cpp  lock sweep figures and failed lock runs
// ============================================================================
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include <sys/wait.h>

#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <string>

#include <nlohmann/json.hpp>

#include "modes.hpp"

using Catch::Matchers::WithinAbs;

namespace {

const double timeout_us = datcor::sequencer_timeout_s * 1e6;

datcor::LockResult locked_at(double time_us) {
  datcor::LockResult result;
  result.locked = true;
  result.time_us = time_us;
  return result;
}

datcor::LockResult failed_at(double time_us, bool flagged) {
  datcor::LockResult result;
  result.timeout = flagged;
  result.time_us = time_us;
  return result;
}

struct Command {
  int exit_code = -1;
  std::map<std::string, double> figures;
};

// Runs datcor_model from the build and reads its "name = value" lines.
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
    result.figures[line.substr(0, equals)] = std::stod(line.substr(equals + 3));
  }
  return result;
}

}  // namespace

// ----------------------------------------------------------------------------
// Counting
// ----------------------------------------------------------------------------
TEST_CASE("lock sweep keeps the longest lock in either order", "[model][lock]") {
  datcor::LockSweep first_long;
  first_long.add(locked_at(62.5));
  first_long.add(locked_at(41.0));
  datcor::LockSweep last_long;
  last_long.add(locked_at(41.0));
  last_long.add(locked_at(62.5));
  for (const auto* sweep : {&first_long, &last_long}) {
    CHECK_THAT(sweep->worst_us, WithinAbs(62.5, 1e-12));
    CHECK(sweep->runs == 2);
    CHECK(sweep->failures == 0);
  }
}

TEST_CASE("a run that never locks counts at the sequencer's time-out", "[model][lock]") {
  CHECK_THAT(timeout_us, WithinAbs(121.0, 1e-9));

  // a time-out flag early in the search still counts at the time-out
  datcor::LockSweep flagged_first;
  flagged_first.add(failed_at(31.0, true));
  flagged_first.add(locked_at(55.0));
  datcor::LockSweep flagged_last;
  flagged_last.add(locked_at(55.0));
  flagged_last.add(failed_at(31.0, true));
  for (const auto* sweep : {&flagged_first, &flagged_last}) {
    CHECK_THAT(sweep->worst_us, WithinAbs(timeout_us, 1e-9));
    CHECK(sweep->failures == 1);
    CHECK(sweep->runs == 2);
  }

  // still searching at the end of the run, and a lock after the time-out
  datcor::LockSweep late;
  late.add(failed_at(150.0, false));
  late.add(locked_at(timeout_us + 0.5));
  late.add(locked_at(timeout_us));
  CHECK_THAT(late.worst_us, WithinAbs(timeout_us, 1e-9));
  CHECK(late.failures == 2);
  CHECK(late.runs == 3);
}

// ----------------------------------------------------------------------------
// Command
// ----------------------------------------------------------------------------
// Every band at half its nominal frequency puts the reference above every
// band at scale 1, while the band scales of the sweep undo the factor.
TEST_CASE("lock mode reports a lane that cannot lock at scale 1 as a failure", "[model][lock][logic]") {
  REQUIRE(datcor::verilated_logic_built());
  std::ifstream nominal(std::string(CASES_DIR) + "/model_nominal.json");
  REQUIRE(nominal);
  nlohmann::ordered_json root = nlohmann::ordered_json::parse(nominal);
  for (auto& row : root["ring"]["freq_hz"])
    for (auto& value : row) value = value.get<double>() * 0.5;
  const std::string path = std::string(OUTPUT_DIR) + "/model_slow_ring.json";
  std::ofstream(path) << root.dump(1) << '\n';

  const Command run = run_model("--params " + path + " --mode lock", "model_slow_ring_lock");
  CHECK(run.exit_code == 0);
  for (const char* name : {"band", "fine", "integ", "lock_time_nominal_us", "lock_time_us", "lock_runs",
                           "lock_failures", "bits_per_cpu_second"})
    REQUIRE(run.figures.count(name));
  CHECK(run.figures.at("band") == -1);
  CHECK(run.figures.at("fine") == -1);
  CHECK(run.figures.at("integ") == -1);
  CHECK_THAT(run.figures.at("lock_time_nominal_us"), WithinAbs(timeout_us, 1e-6));
  CHECK_THAT(run.figures.at("lock_time_us"), WithinAbs(timeout_us, 1e-6));
  CHECK(run.figures.at("lock_runs") == 34);
  CHECK(run.figures.at("lock_failures") == 1);
  CHECK(run.figures.at("bits_per_cpu_second") > 0);
}

TEST_CASE("lock mode refuses a garbled or missing parameter file", "[model][lock]") {
  for (const char* name : {"model_garbled.json", "model_absent.json"}) {
    const Command run = run_model(std::string("--params ") + CASES_DIR + "/" + name + " --mode lock",
                                  std::string("lock_") + name);
    CHECK(run.exit_code == 2);
    CHECK(run.figures.count("lock_failures") == 0);
  }
}
