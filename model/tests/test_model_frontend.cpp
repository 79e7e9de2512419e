// ============================================================================
// test_model_frontend.cpp  preamp, hysteresis and summer tests
// ============================================================================
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include <cmath>
#include <functional>

#include "frontend.hpp"
#include "modes.hpp"
#include "params.hpp"

using Catch::Matchers::WithinAbs;

namespace {

constexpr double ui = 1 / 1.5e9;

datcor::SampledWave sampled(double dt, double duration, const std::function<double(double)>& shape) {
  datcor::SampledWave wave;
  wave.dt = dt;
  for (int i = 0; i * dt <= duration + 1e-18; ++i) wave.values.push_back(shape(i * dt));
  return wave;
}

// Linear preamp, instant stages, summer passing the linear path alone.
datcor::Params plain_params() {
  datcor::Params p;
  p.ui = ui;
  p.reference_hz = 93.75e6;
  p.plate_to_preamp = sampled(1e-12, 17 * ui, [](double) { return 0.0; });
  p.preamp_limit = 1e3;
  p.preamp_offset = 0.0;
  p.hys_upper = 0.04;
  p.hys_lower = -0.02;
  p.hys_low = -0.2;
  p.hys_high = 0.2;
  p.hys_step = {1e-12, {-0.2, 0.2}};
  p.linear_step = {1e-12, {1.0, 1.0}};
  p.summer_step = {1e-12, {1.0, 1.0}};
  p.hys_gain = 0.0;
  p.lin_gain = 1.0;
  return p;
}

// Steps the front end to t, adding the transitions (time, sign) on the way.
void run_to(datcor::FrontEnd& frontend, double t, std::vector<std::pair<double, int>> transitions) {
  std::size_t next = 0;
  while (frontend.grid_time() < t) {
    while (next < transitions.size() && transitions[next].first <= frontend.next_grid_time()) {
      frontend.add_transition(transitions[next].first, transitions[next].second);
      ++next;
    }
    frontend.step();
  }
}

}  // namespace

TEST_CASE("preamp sums the step response of each transition", "[model][frontend]") {
  datcor::Params p = plain_params();
  auto pulse = [](double t) { return t <= 0 ? 0.0 : 0.3 * (std::exp(-t / 300e-12) - std::exp(-t / 60e-12)); };
  p.plate_to_preamp = sampled(1e-12, 17 * ui, pulse);
  datcor::FrontEnd frontend(p, 16);

  const double rise = 1.2345e-9;
  const double fall = 1.9017e-9;
  std::vector<std::pair<double, int>> transitions{{rise, 1}, {fall, -1}};
  const double probe = 2.0123e-9;
  double worst = 0.0;
  double peak = 0.0;
  double summer = 1.0;
  std::size_t next = 0;
  while (frontend.grid_time() < 4e-9) {
    while (next < transitions.size() && transitions[next].first <= frontend.next_grid_time()) {
      frontend.add_transition(transitions[next].first, transitions[next].second);
      ++next;
    }
    frontend.step();
    const double t = frontend.grid_time();
    const double expected = pulse(t - rise) - pulse(t - fall);
    worst = std::max(worst, std::fabs(frontend.preamp_linear() - expected));
    peak = std::max(peak, std::fabs(expected));
    if (t > probe && t <= probe + frontend.dt()) summer = frontend.summer(probe);
  }
  CHECK(peak > 0.15);
  CHECK(worst < 1e-3);

  // the summer passes the linear path unchanged here, between grid points too
  CHECK_THAT(summer, WithinAbs(pulse(probe - rise) - pulse(probe - fall), 3e-3));
}

TEST_CASE("preamp limits with tanh and adds its offset", "[model][frontend]") {
  datcor::Params p = plain_params();
  p.plate_to_preamp = sampled(1e-12, 17 * ui, [](double) { return 0.5; });
  p.preamp_limit = 0.2;
  p.preamp_offset = 0.01;
  datcor::FrontEnd frontend(p, 16);

  run_to(frontend, 1e-9, {{0.5e-9, 1}});
  CHECK_THAT(frontend.preamp_output(), WithinAbs(0.2 * std::tanh(2.5) + 0.01, 1e-9));

  run_to(frontend, 2e-9, {{1.5e-9, -1}});
  CHECK_THAT(frontend.preamp_output(), WithinAbs(0.01, 1e-9));

  run_to(frontend, 3e-9, {{2.5e-9, -1}});
  CHECK_THAT(frontend.preamp_output(), WithinAbs(-0.2 * std::tanh(2.5) + 0.01, 1e-9));
}

TEST_CASE("hysteresis flips at the upper threshold rising and the lower falling", "[model][frontend]") {
  datcor::Params p = plain_params();
  // 0.1 V a ns ramp, held at 0.1 V
  p.plate_to_preamp = sampled(1e-12, 17 * ui, [](double t) { return std::min(t / 1e-9, 1.0) * 0.1; });
  p.hys_gain = 1.0;
  p.lin_gain = 0.0;
  datcor::FrontEnd frontend(p, 16);

  // Preamp rises through +0.04 V at 0.9 ns, then falls at 0.2 V a ns from
  // 3 ns through +0.04 V at 3.3 ns (no flip) and -0.02 V at 3.6 ns.
  run_to(frontend, 2e-9, {{0.5e-9, 1}});
  CHECK(frontend.flips() == 1);
  CHECK(frontend.hysteresis_high());
  CHECK_THAT(frontend.last_flip_time(), WithinAbs(0.9e-9, 1e-12));
  CHECK_THAT(frontend.summer(1.9e-9), WithinAbs(0.2, 1e-9));

  run_to(frontend, 3.45e-9, {{3e-9, -1}, {3e-9 + 1e-15, -1}});
  CHECK(frontend.flips() == 1);
  CHECK(frontend.hysteresis_high());

  run_to(frontend, 5e-9, {});
  CHECK(frontend.flips() == 2);
  CHECK_FALSE(frontend.hysteresis_high());
  CHECK_THAT(frontend.last_flip_time(), WithinAbs(3.6e-9, 1e-12));
  CHECK_THAT(frontend.summer(4.9e-9), WithinAbs(-0.2, 1e-9));
}

TEST_CASE("summer output is the cascade of preamp, linear stage and summer", "[model][frontend]") {
  datcor::Params p = plain_params();
  const double tau0 = 50e-12;
  const double tau1 = 80e-12;
  const double tau2 = 120e-12;
  p.plate_to_preamp = sampled(1e-12, 17 * ui, [&](double t) { return 0.1 * (1 - std::exp(-t / tau0)); });
  p.linear_step = sampled(1e-12, 3 * ui, [&](double t) { return 2 * (1 - std::exp(-t / tau1)); });
  p.summer_step = sampled(1e-12, 3 * ui, [&](double t) { return 1 - std::exp(-t / tau2); });
  p.lin_gain = 0.5;
  datcor::FrontEnd frontend(p, 16);

  // three real poles: 1 - sum of tau_i^2 e^(-t/tau_i) / prod (tau_i - tau_j)
  auto cascade = [&](double t) {
    if (t <= 0) return 0.0;
    const double taus[3] = {tau0, tau1, tau2};
    double sum = 0.0;
    for (int i = 0; i < 3; ++i) {
      double denominator = 1.0;
      for (int j = 0; j < 3; ++j)
        if (j != i) denominator *= taus[i] - taus[j];
      sum += taus[i] * taus[i] * std::exp(-t / taus[i]) / denominator;
    }
    return 0.1 * 2 * 0.5 * (1 - sum);
  };

  const double start = 0.2e-9;
  run_to(frontend, 0.25e-9, {{start, 1}});
  for (double t : {0.3e-9, 0.45e-9, 0.6e-9, 1.0e-9}) {
    run_to(frontend, t + 0.05e-9, {});
    CHECK_THAT(frontend.summer(t), WithinAbs(cascade(t - start), 1e-3));
  }
  CHECK(cascade(0.6e-9 - start) > 0.07);
}

TEST_CASE("summer eye centre lies half a UI after the hysteresis flip", "[model][frontend]") {
  datcor::Params p = plain_params();
  // 0.1 V pulse from 50 to 250 ps with 10 ps ramps: crosses +40 mV at 54 ps
  p.plate_to_preamp = sampled(1e-12, 17 * ui, [](double t) {
    if (t < 50e-12 || t > 260e-12) return 0.0;
    if (t < 60e-12) return 0.1 * (t - 50e-12) / 10e-12;
    if (t < 250e-12) return 0.1;
    return 0.1 * (260e-12 - t) / 10e-12;
  });
  p.hys_lower = -0.04;
  p.hys_gain = 1.0;
  p.lin_gain = 0.0;
  const datcor::SummerEye eye = datcor::summer_eye(p, 64, 2000);
  CHECK_THAT(eye.centre_s, WithinAbs(54e-12 + 0.5 * ui, 11e-12));
  CHECK_THAT(eye.height_v, WithinAbs(0.4, 1e-6));
  CHECK(eye.width_ui > 0.95);
}
