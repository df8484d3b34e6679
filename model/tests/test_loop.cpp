#include <doctest/doctest.h>

#include <cmath>
#include <vector>

#include "tilesynth/blocks.hpp"
#include "tilesynth/figures.hpp"
#include "tilesynth/model.hpp"

using namespace tilesynth;

namespace {

Params hand() { return Params::load(std::string(TEST_CASES) + "/hand_tt.txt"); }

// Rising and falling divider edges with the reference off and Vctrl parked, so the
// logic is evaluated only on divider edges and the oscillator runs at one frequency.
std::vector<double> divider_edges(double scale, double first_edge) {
  Params params = hand();
  Loop loop(params);
  Controls controls;
  controls.park = true;
  controls.pfd_clr = true;
  controls.band = 6;
  loop.hold_controls(controls);
  loop.preset_filter(0.6);
  loop.scale_oscillator(scale);
  std::vector<double> edges;
  loop.on_logic_edge([&](const Loop& l) { edges.push_back(l.time()); });
  loop.preset_divider_edge(first_edge);
  loop.run_for(60e-9);
  return edges;
}

// Pump current at a time after the first reference edge of a phase step
struct Step {
  Params params = hand();
  Loop loop{params};
  double first_edge;

  Step(double error, bool guard) {
    Controls controls;
    controls.band = 6;
    controls.trim = 5;
    controls.guard = guard;
    first_edge = start_phase_step(loop, params, controls, 0.546, 200e6, error);
  }

  double current_at(double after_edge) {
    loop.run_for(first_edge + after_edge - loop.time());
    return loop.pump_current();
  }
};

const double kUp = 299e-6, kDown = 300e-6;
const double kOverlap = 0.5 * (kUp + kDown) * 7.5 / 164;  // offset charge spread over the reset width

}  // namespace

TEST_SUITE("divider") {
  TEST_CASE("edges at a constant frequency fall every 15 oscillator cycles") {
    Params params = hand();
    double f = Oscillator(params).frequency(6, 0.6);
    std::vector<double> edges = divider_edges(1.0, 3e-9);
    REQUIRE(edges.size() >= 10);
    CHECK(edges[0] == doctest::Approx(3e-9).epsilon(1e-12));
    for (std::size_t k = 1; k < edges.size(); ++k)
      CHECK(std::abs(edges[k] - edges[k - 1] - 15 / f) < 1e-15);
    CHECK(std::abs(edges[8] - edges[0] - 4 * 30 / f) < 1e-15);
  }

  TEST_CASE("a doubled oscillator halves the divider period") {
    Params params = hand();
    double f = 2 * Oscillator(params).frequency(6, 0.6);
    std::vector<double> edges = divider_edges(2.0, 2e-9);
    REQUIRE(edges.size() >= 10);
    // A falling edge comes first here, half a divider period before the preset rising one
    CHECK(edges[1] - edges[0] == doctest::Approx(15 / f).epsilon(1e-9));
    CHECK(edges[1] == doctest::Approx(2e-9).epsilon(1e-12));
    CHECK(std::abs(edges[9] - edges[1] - 4 * 30 / f) < 1e-15);
  }
}

TEST_SUITE("detector") {
  TEST_CASE("reference leading by 100 ps: UP for 100 ps plus the reset, DN for the reset") {
    Step step(100e-12, false);
    CHECK(step.current_at(2e-12) == 0);  // inside the 5 ps dead zone
    CHECK(step.current_at(50e-12) == doctest::Approx(kUp));
    CHECK(step.current_at(110e-12) == doctest::Approx(kOverlap));
    CHECK(step.current_at(263e-12) == doctest::Approx(kOverlap));
    CHECK(step.current_at(265e-12) == 0);
    CHECK(step.loop.last_phase_error() == doctest::Approx(100e-12).epsilon(1e-6));
    CHECK(step.loop.phase_errors() == 1);
    CHECK_FALSE(step.loop.lock_hit());
    step.current_at(400e-12);
    CHECK_FALSE(step.loop.lock_hit());  // 100 ps is under the 160 ps lead threshold
  }

  TEST_CASE("divider leading by 100 ps: DN first, UP for the reset only") {
    Step step(-100e-12, false);
    CHECK(step.current_at(-98e-12) == 0);
    CHECK(step.current_at(-50e-12) == doctest::Approx(-kDown));
    CHECK(step.current_at(10e-12) == doctest::Approx(kOverlap));
    CHECK(step.current_at(163e-12) == doctest::Approx(kOverlap));
    CHECK(step.current_at(165e-12) == 0);
    CHECK(step.loop.last_phase_error() == doctest::Approx(-100e-12).epsilon(1e-6));
    step.current_at(400e-12);
    CHECK_FALSE(step.loop.lock_hit());  // 100 ps is under the 130 ps lag threshold
  }

  TEST_CASE("lock_hit from each threshold, for each sign") {
    Step lead(200e-12, false);
    lead.current_at(400e-12);
    CHECK(lead.loop.lock_hit());

    Step lag(-140e-12, false);
    lag.current_at(400e-12);
    CHECK(lag.loop.lock_hit());

    Step short_lead(140e-12, false);  // over the lag threshold, under the lead one
    short_lead.current_at(400e-12);
    CHECK_FALSE(short_lead.loop.lock_hit());
  }

  TEST_CASE("the guard stops a lone pulse after 1.26 ns") {
    Step guarded(2e-9, true);
    CHECK(guarded.current_at(1.2e-9) == doctest::Approx(kUp));
    CHECK(guarded.current_at(1.3e-9) == 0);
    Step open(2e-9, false);
    CHECK(open.current_at(1.3e-9) == doctest::Approx(kUp));
  }
}

TEST_SUITE("cold_start") {
  TEST_CASE("enable to lock through the logic's band search") {
    Params params = hand();
    Oscillator oscillator(params);
    for (double fref : {195e6, 205e6}) {
      CAPTURE(fref);
      ColdStart run = cold_start(params, fref);
      REQUIRE(run.locked);
      CHECK(run.lock_s < 12e-6);
      CHECK(run.lock_s > 5e-6);  // four counts of 128 logic cycles come first
      CHECK(std::abs(run.last_error_s) < 50e-12);
      CHECK(std::abs(oscillator.frequency(run.band, run.vctrl_v) - 30 * fref) < 1e6);
      CHECK(run.vctrl_v > 0.35);
      CHECK(run.vctrl_v < 0.80);
    }
  }
}
