#include <algorithm>
#include <doctest/doctest.h>

#include <array>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <string>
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

// The hand-made file with its detector curve replaced
std::string with_curve(const std::string& name, const std::string& charges) {
  std::filesystem::create_directories(TEST_SCRATCH);
  std::string path = std::string(TEST_SCRATCH) + "/" + name + ".txt";
  std::ifstream in(std::string(TEST_CASES) + "/hand_tt.txt");
  std::ofstream out(path);
  std::string line;
  while (std::getline(in, line)) {
    if (line.rfind("pfd_charge_ps", 0) == 0) line = "pfd_charge_ps = " + charges;
    out << line << "\n";
  }
  return path;
}

// The hand-made file with each band's curve spread by factor about its value at 0.575 V
std::string with_steeper_oscillator(const std::string& name, double factor) {
  std::filesystem::create_directories(TEST_SCRATCH);
  std::string path = std::string(TEST_SCRATCH) + "/" + name + ".txt";
  Params original = Params::load(std::string(TEST_CASES) + "/hand_tt.txt");
  Oscillator oscillator(original);
  std::ifstream in(std::string(TEST_CASES) + "/hand_tt.txt");
  std::ofstream out(path);
  std::string line;
  while (std::getline(in, line)) {
    for (int band = 0; band < 16; ++band) {
      std::string entry = "osc_band" + std::to_string(band) + "_ghz";
      if (line.rfind(entry + " ", 0) != 0) continue;
      double middle = oscillator.frequency(band, 0.575) * 1e-9;
      line = entry + " =";
      for (double ghz : original.list(entry)) line += " " + std::to_string(middle + factor * (ghz - middle));
    }
    out << line << "\n";
  }
  return path;
}

// Pump current at a time after the first reference edge of a phase step
struct Step {
  Params params;
  Loop loop;
  double first_edge;

  Step(double error, bool guard, const std::string& path = std::string(TEST_CASES) + "/hand_tt.txt")
      : params(Params::load(path)), loop(params) {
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
const double kOffset = 0.5 * (kUp + kDown) * 7.5e-12;  // static offset's charge
// While both pulses are on, the pump makes up the 5 ps that the dead zone held back on the
// leading side, so the cycle moves the curve's charge, and adds the offset's.
const double kOverlapUp = (kUp * 5e-12 + kOffset) / 164e-12;
const double kOverlapDown = (-kDown * 5e-12 + kOffset) / 164e-12;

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
    CHECK(step.current_at(110e-12) == doctest::Approx(kOverlapUp));
    CHECK(step.current_at(263e-12) == doctest::Approx(kOverlapUp));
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
    CHECK(step.current_at(10e-12) == doctest::Approx(kOverlapDown));
    CHECK(step.current_at(163e-12) == doctest::Approx(kOverlapDown));
    CHECK(step.current_at(165e-12) == 0);
    CHECK(step.loop.last_phase_error() == doctest::Approx(-100e-12).epsilon(1e-6));
    step.current_at(400e-12);
    CHECK_FALSE(step.loop.lock_hit());  // 100 ps is under the 130 ps lag threshold
  }

  TEST_CASE("a curve of twice the error moves twice the charge, either sign") {
    // Charge 2e inside the table; past 100 ps the slope is one again, so 150 ps gives 250 ps.
    std::string doubled = with_curve("doubled", "-200 -60 0 60 200");
    Step lead(100e-12, false, doubled);
    CHECK(lead.current_at(50e-12) == doctest::Approx(kUp));
    CHECK(lead.current_at(110e-12) == doctest::Approx((kUp * 105e-12 + kOffset) / 164e-12));
    Step lag(-30e-12, false, doubled);
    CHECK(lag.current_at(-10e-12) == doctest::Approx(-kDown));
    CHECK(lag.current_at(10e-12) == doctest::Approx((-kDown * 35e-12 + kOffset) / 164e-12));
    Step far(150e-12, false, doubled);
    CHECK(far.current_at(160e-12) == doctest::Approx((kUp * 105e-12 + kOffset) / 164e-12));
  }

  TEST_CASE("the curve's small-signal gain scales the linear loop's current") {
    Params ideal = hand();
    Params doubled = Params::load(with_curve("doubled_gain", "-200 -60 0 60 200"));
    CHECK(loop_current(ideal, 5) == doctest::Approx(pump_current(ideal, 5)));
    CHECK(loop_current(doubled, 5) == doctest::Approx(2 * pump_current(doubled, 5)));
    CHECK(loop_gain(doubled, 6, 5, 200e6).icp_a == doctest::Approx(2 * loop_gain(ideal, 6, 5, 200e6).icp_a));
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

namespace {

// Linear loop after a phase step, the divider error falling at Kvco dVctrl / f0. The
// continuous form drives C2 with Icp e fref; the sampled form puts Icp e into C2 at each
// reference edge and lets the filter and oscillator run freely for the period between. The
// sampled form keeps the reference's sampling, which the continuous one reads as a loop gain
// about 1.5% high at 3 MHz on 200 MHz.
std::vector<double> linear_step(const LoopGain& g, double error, int cycles, bool sampled = false) {
  double period = 1 / g.fref_hz, f0 = g.divide_ratio * g.fref_hz, dt = period / 500;
  auto derivative = [&](const std::array<double, 4>& s) {
    double v1 = s[0], vp = s[1], vc = s[2], e = s[3];
    double current = sampled ? 0 : g.icp_a * e * g.fref_hz;
    return std::array<double, 4>{(vp - v1) / (g.r1_ohm * g.c1_f),
                                 (current - (vp - v1) / g.r1_ohm - (vp - vc) / g.r3_ohm) / g.c2_f,
                                 (vp - vc) / (g.r3_ohm * g.c3_f), -g.kvco_hz_per_v * vc / f0};
  };
  auto add = [](std::array<double, 4> a, const std::array<double, 4>& b, double h) {
    for (int i = 0; i < 4; ++i) a[i] += h * b[i];
    return a;
  };
  std::array<double, 4> state{0, 0, 0, error};
  std::vector<double> samples;
  for (int cycle = 0; cycle < cycles; ++cycle) {
    samples.push_back(state[3]);
    if (sampled) state[1] += g.icp_a * state[3] / g.c2_f;
    for (int k = 0; k < 500; ++k) {
      auto k1 = derivative(state);
      auto k2 = derivative(add(state, k1, dt / 2));
      auto k3 = derivative(add(state, k2, dt / 2));
      auto k4 = derivative(add(state, k3, dt));
      for (int i = 0; i < 4; ++i) state[i] += dt / 6 * (k1[i] + 2 * k2[i] + 2 * k3[i] + k4[i]);
    }
  }
  return samples;
}

// Phase errors of the event-driven loop from a start at error_s, codes held
std::vector<double> event_step(const Params& params, int band, unsigned trim, double fref, double error_s,
                               int cycles) {
  Loop loop(params);
  Controls controls;
  controls.band = band;
  controls.trim = trim;
  double vctrl = Oscillator(params).lock_point(band, 30 * fref);
  start_phase_step(loop, params, controls, vctrl, fref, error_s);
  std::vector<double> errors;
  loop.on_phase_error([&](const Loop& l) { errors.push_back(l.last_phase_error()); });
  REQUIRE(loop.run_until([&](const Loop&) { return errors.size() >= static_cast<std::size_t>(cycles); }, 20e-6));
  return errors;
}

}  // namespace

TEST_SUITE("step") {
  TEST_CASE("a small phase step follows the linear loop") {
    // No offset, dead zone, leak or pump mismatch, so only the sampling differs
    std::filesystem::create_directories(TEST_SCRATCH);
    std::string path = std::string(TEST_SCRATCH) + "/ideal_pump.txt";
    {
      std::ifstream in(std::string(TEST_CASES) + "/hand_tt.txt");
      std::ofstream out(path);
      std::string line;
      while (std::getline(in, line)) {
        if (line.rfind("cp_offset_ps", 0) == 0) line = "cp_offset_ps = 0";
        if (line.rfind("cp_leak_na", 0) == 0) line = "cp_leak_na = 0";
        if (line.rfind("lpf_leak_na", 0) == 0) line = "lpf_leak_na = 0";
        if (line.rfind("pfd_dead_zone_ps", 0) == 0) line = "pfd_dead_zone_ps = 0";
        if (line.rfind("cp_dn_ua", 0) == 0) line = "cp_dn_ua = 199 219 239 259 279 299 318 338 358 378 398 418 438 458 477 497";
        out << line << "\n";
      }
    }
    Params params = Params::load(path);
    const int band = 6, cycles = 80;
    const unsigned trim = 5;
    const double fref = 200e6, error = 40e-12;
    LoopGain gain = loop_gain(params, band, trim, fref);
    CHECK(gain.icp_a == doctest::Approx(299e-6));
    std::vector<double> expected = linear_step(gain, error, cycles);

    Loop loop(params);
    Controls controls;
    controls.band = band;
    controls.trim = trim;
    double vctrl = Oscillator(params).lock_point(band, 30 * fref);
    start_phase_step(loop, params, controls, vctrl, fref, error);
    std::vector<double> errors;
    loop.on_phase_error([&](const Loop& l) { errors.push_back(l.last_phase_error()); });
    REQUIRE(loop.run_until([&](const Loop&) { return errors.size() >= cycles; }, 1e-6));

    double worst = 0, undershoot = 0;
    for (int k = 0; k < cycles; ++k) {
      worst = std::max(worst, std::abs(errors[k] - expected[k]));
      undershoot = std::min(undershoot, errors[k]);
    }
    CHECK(errors[0] == doctest::Approx(error).epsilon(1e-6));
    CHECK(worst < 0.05 * error);
    CHECK(undershoot < -0.02 * error);  // the third-order loop rings once
  }

  TEST_CASE("a small step about the lock point follows the sampled loop at the curve's gain there") {
    // The curve is 1.5 from -30 to -10 ps and 2 about zero; 30 ps of offset locks the loop at
    // -16.7 ps, on the flatter part.
    std::filesystem::create_directories(TEST_SCRATCH);
    std::string path = std::string(TEST_SCRATCH) + "/offset_lock.txt";
    {
      std::ifstream in(std::string(TEST_CASES) + "/hand_tt.txt");
      std::ofstream out(path);
      std::string line;
      while (std::getline(in, line)) {
        if (line.rfind("cp_offset_ps", 0) == 0) line = "cp_offset_ps = 30";
        if (line.rfind("pfd_error_ps", 0) == 0) line = "pfd_error_ps = -100 -30 -10 0 10 30 100";
        if (line.rfind("pfd_charge_ps", 0) == 0) line = "pfd_charge_ps = -120 -50 -20 0 20 50 120";
        out << line << "\n";
      }
    }
    Params params = Params::load(path);
    DetectorCurve curve(params);
    REQUIRE(curve.lock_error() == doctest::Approx(-50e-12 / 3).epsilon(1e-9));
    REQUIRE(curve.gain() == doctest::Approx(1.5).epsilon(1e-12));
    const int band = 6, cycles = 100;
    const unsigned trim = 5;
    const double fref = 200e6, step = 3e-12;
    LoopGain gain = loop_gain(params, band, trim, fref);
    CHECK(gain.icp_a == doctest::Approx(1.5 * pump_current(params, trim)));

    // Where the loop settles from the lock point, with the leaks and the pump's mismatch
    double settled = event_step(params, band, trim, fref, curve.lock_error(), 400).back();
    CHECK(std::abs(settled - curve.lock_error()) < 0.2e-12);
    std::vector<double> errors = event_step(params, band, trim, fref, settled + step, cycles);

    // Misfit to the sampled loop, rms over the run, as a fraction of the step
    auto misfit = [&](double scale) {
      LoopGain scaled = gain;
      scaled.icp_a *= scale;
      std::vector<double> expected = linear_step(scaled, step, cycles, true);
      double sum = 0;
      for (int k = 0; k < cycles; ++k) sum += std::pow(errors[k] - settled - expected[k], 2);
      return std::sqrt(sum / cycles) / step;
    };
    double at_gain = misfit(1.0), low = misfit(0.95), high = misfit(1.05);
    CAPTURE(at_gain);
    CAPTURE(low);
    CAPTURE(high);
    CHECK(at_gain < 0.006);
    // a gain 5% off either way fits clearly worse, and the gain about zero error far worse
    CHECK(low > 1.5 * at_gain);
    CHECK(high > 1.5 * at_gain);
    CHECK(misfit(2.0 / 1.5) > 5 * at_gain);
  }

  TEST_CASE("a file of the step's entries alone gives the same step, and stops a run the logic drives") {
    std::filesystem::create_directories(TEST_SCRATCH);
    std::string path = std::string(TEST_SCRATCH) + "/step_only.txt";
    {
      std::ifstream in(std::string(TEST_CASES) + "/hand_tt.txt");
      std::ofstream out(path);
      std::vector<std::string> keep = step_entries(6);
      std::string line;
      while (std::getline(in, line)) {
        std::string name = line.substr(0, line.find(' '));
        if (std::find(keep.begin(), keep.end(), name) != keep.end()) out << line << "\n";
      }
    }
    Params whole = hand();
    Params part = Params::load_subset(path, step_entries(6));
    CHECK_FALSE(part.has("pfd_hit_lead_ps"));
    CHECK_FALSE(part.has("osc_band5_ghz"));

    Controls controls;
    controls.band = 6;
    controls.trim = 5;
    std::vector<double> a, b;
    for (const Params* params : {&whole, &part}) {
      Loop loop(*params);
      start_phase_step(loop, *params, controls, 0.546, 200e6, 100e-12);
      std::vector<double>& errors = params == &whole ? a : b;
      loop.on_phase_error([&](const Loop& l) { errors.push_back(l.last_phase_error()); });
      REQUIRE(loop.run_until([&](const Loop&) { return errors.size() >= 30; }, 1e-6));
    }
    // The idle samplers split the filter's exact solution at fewer instants, so the two
    // differ by rounding alone.
    REQUIRE(a.size() == b.size());
    double worst = 0;
    for (std::size_t k = 0; k < a.size(); ++k) worst = std::max(worst, std::abs(b[k] - a[k]));
    CHECK(worst < 1e-18);  // s

    // the guard held on, or the logic let loose, needs the entries left out
    Loop guarded(part);
    controls.guard = true;
    CHECK_THROWS_AS(guarded.hold_controls(controls), ParamError);
    Loop free(part);
    free.start_reference(200e6);
    CHECK_THROWS_AS(free.run_for(10e-9), ParamError);
    // and a band without its curve stops by name
    CHECK_THROWS_AS(Oscillator(part).frequency(5, 0.5), ParamError);
  }
}

TEST_SUITE("figures") {
  TEST_CASE("a trial count within one of 256 may go either way, and the search ends where counts say") {
    Params params = hand();
    Oscillator oscillator(params);
    double park = params.number("lpf_park_v");
    auto count = [&](int band, double fref) { return 256 * oscillator.frequency(band, park) / (30 * fref); };
    for (int k = 0; k <= 100; ++k) {
      double fref = 195e6 + k * 0.1e6;
      CAPTURE(fref);
      std::vector<LockPoint> points = search_lock_points(params, fref);
      REQUIRE(!points.empty());
      for (const LockPoint& point : points) {
        CHECK(point.fref_hz == fref);
        CHECK(point.vctrl_v >= kWindowLow);
        CHECK(point.vctrl_v <= kWindowHigh);
        CHECK(oscillator.frequency(point.band, point.vctrl_v) == doctest::Approx(30 * fref).epsilon(1e-9));
      }
      // with every count exact, the slowest band counting 256 or more, or its window step
      int exact = -1;
      for (int band = 0; band < 16; ++band)
        if (count(band, fref) >= 256) exact = band;
      if (exact < 0 || exact == 15) continue;
      double vctrl = oscillator.lock_point(exact, 30 * fref);
      int stepped = vctrl > params.number("vmon_hi_v") ? exact - 1 : vctrl < params.number("vmon_lo_v") ? exact + 1 : exact;
      bool found = false;
      for (const LockPoint& point : points) found = found || point.band == stepped;
      CHECK(found);
    }
    // A band whose count is 255.5 at park may be kept or dropped: the search may end on it
    // or on the next faster band. At 257.5 it is kept, and the next slower band (about 2.6
    // counts less on this file) is dropped.
    double at_255 = oscillator.frequency(6, park) * 256 / 255.5 / 30;
    CHECK(search_bands(params, at_255) == std::vector<int>{5, 6});
    double at_257 = oscillator.frequency(6, park) * 256 / 257.5 / 30;
    CHECK(search_bands(params, at_257) == std::vector<int>{6});
  }

  TEST_CASE("every cold start through the logic ends on one of the search's lock points") {
    Params params = hand();
    for (int k = 0; k <= 20; ++k) {
      double fref = 195e6 + k * 0.5e6;
      CAPTURE(fref);
      ColdStart run = cold_start(params, fref);
      REQUIRE(run.locked);
      bool found = false;
      for (const LockPoint& point : search_lock_points(params, fref))
        found = found || (point.band == static_cast<int>(run.band) &&
                          std::abs(point.vctrl_v - run.vctrl_v) < 0.01);
      CHECK(found);
    }
  }

  TEST_CASE("each band's trim holds the corners with margin, then the most crossings, then is nearest 4.24 MHz") {
    // The hand-made file as the corner, and as crossings two copies whose oscillator gain is
    // a third higher and half as high. The chosen trim must be admissible at the corner, lie
    // in 1 to 14 where an admissible one does, hold the most crossings with the same margin,
    // and of those be the nearest over all three files; or be the best at the corner where
    // none is admissible.
    Params corner = hand();
    Params steep = Params::load(with_steeper_oscillator("steep_oscillator", 1.33));
    Params shallow = Params::load(with_steeper_oscillator("shallow_oscillator", 0.5));
    TrimTable trims = choose_trims({corner}, {steep, shallow});
    LockRanges at_corner = search_ranges(corner), at_steep = search_ranges(steep), at_shallow = search_ranges(shallow);
    auto loops = [&](const Params& params, const LockRange& range, int band, unsigned trim) {
      return trim_points(params, range, band, trim);
    };
    auto with_margin = [](const std::vector<ClosedLoop>& points) {
      double peaking = 0;
      for (const ClosedLoop& loop : points) peaking = std::max(peaking, loop.peaking_db);
      return trim_distance(points) <= std::log(4.24e6 / 3e6 / 1.05) + 1e-12 && peaking <= 1.4;
    };
    int reached = 0, admitted = 0, only_by_count = 0;
    for (int band = 0; band < 16; ++band) {
      CAPTURE(band);
      if (at_corner[band].empty) continue;
      ++reached;
      std::array<double, 16> corner_distance{}, all_distance{};
      std::array<bool, 16> fits{};
      std::array<int, 16> held{};
      for (unsigned trim = 0; trim < 16; ++trim) {
        std::vector<ClosedLoop> own = loops(corner, at_corner[band], band, trim);
        std::vector<ClosedLoop> all = own;
        for (const auto& [params, ranges] : {std::pair<const Params*, const LockRanges*>{&steep, &at_steep},
                                             std::pair<const Params*, const LockRanges*>{&shallow, &at_shallow}}) {
          std::vector<ClosedLoop> more = loops(*params, (*ranges)[band], band, trim);
          if (!more.empty() && with_margin(more)) ++held[trim];
          all.insert(all.end(), more.begin(), more.end());
        }
        corner_distance[trim] = trim_distance(own);
        all_distance[trim] = trim_distance(all);
        fits[trim] = with_margin(own);
      }
      unsigned chosen = trims[band];
      bool inner = false;
      for (unsigned trim = 1; trim <= 14; ++trim) inner = inner || fits[trim];
      if (inner) CHECK((chosen >= 1 && chosen <= 14));
      if (fits[chosen]) {
        ++admitted;
        for (unsigned trim = inner ? 1 : 0; trim <= (inner ? 14u : 15u); ++trim) {
          if (!fits[trim]) continue;
          CHECK(held[chosen] >= held[trim]);
          if (held[trim] == held[chosen]) CHECK(all_distance[chosen] <= all_distance[trim] + 1e-12);
        }
        // the nearest admissible trim over all three files, without the count
        unsigned nearest = chosen;
        for (unsigned trim = 0; trim < 16; ++trim)
          if (fits[trim] && all_distance[trim] < all_distance[nearest]) nearest = trim;
        if (!at_steep[band].empty && with_margin(loops(steep, at_steep[band], band, chosen)) &&
            !with_margin(loops(steep, at_steep[band], band, nearest)))
          ++only_by_count;
      } else {
        for (unsigned trim = 0; trim < 16; ++trim) {
          CHECK(!fits[trim]);
          CHECK(corner_distance[chosen] <= corner_distance[trim] + 1e-12);
        }
      }
    }
    // In some band the count keeps the steeper crossing, which the nearest trim over all three
    // files would give up for the shallower one
    CHECK(only_by_count >= 1);
    CHECK(reached >= 4);
    CHECK(admitted >= 1);
    // the steeper crossing alone asks for less current in some band than the corner alone
    TrimTable alone = choose_trims({corner}, {}), with_steep = choose_trims({corner}, {steep});
    bool less = false;
    for (int band = 0; band < 16; ++band) {
      CHECK(with_steep[band] <= alone[band]);
      less = less || with_steep[band] < alone[band];
    }
    CHECK(less);
    std::string text = trim_table_text({corner}, {steep, shallow}, "tsmodel trimtab --params hand_tt.txt");
    CHECK(text.rfind("// Generated by `tsmodel trimtab --params hand_tt.txt`", 0) == 0);
    std::string digits = text.substr(text.find("64'h") + 4, 19);
    const char* hex = "0123456789abcdef";
    CHECK(digits.front() == hex[trims[15]]);  // band 15 in the top nibble
    CHECK(digits.back() == hex[trims[0]]);    // band 0 in the bottom one
  }

  TEST_CASE("the search's bandwidth holds the calibrated sweep's") {
    Params params = hand();
    TrimTable trims = logic_trim_table(params);
    Bandwidth search = search_bandwidth(params, trims);
    Bandwidth swept = calibrated_bandwidth(params);
    CHECK(search.points > swept.points);
    CHECK(search.min_hz <= swept.min_hz * (1 + 1e-9));
    CHECK(search.max_hz >= swept.max_hz * (1 - 1e-9));
    CHECK(search.peaking_db >= swept.peaking_db - 1e-9);
  }

  TEST_CASE("the calibrated sweep holds every reference's lock, at the logic's band and trim") {
    Params params = hand();
    Bandwidth swept = calibrated_bandwidth(params);
    CHECK(swept.points == kCalibrationSteps + 1);
    CHECK(swept.min_hz > 0);
    CHECK(swept.max_hz >= swept.min_hz);
    // the widest point, recomputed from its own cold start
    ColdStart run = cold_start(params, swept.max_fref_hz);
    REQUIRE(run.locked);
    CHECK(static_cast<int>(run.band) == swept.max_band);
    CHECK(closed_loop(loop_gain(params, swept.max_band, run.trim, swept.max_fref_hz)).bandwidth_hz ==
          doctest::Approx(swept.max_hz).epsilon(1e-9));
  }

  TEST_CASE("TRIMTAB read through the logic holds the reset table, band 0 in the low nibble") {
    std::ifstream file(std::string(RTL_DIR) + "/trim_table.svh");
    std::string text((std::istreambuf_iterator<char>(file)), std::istreambuf_iterator<char>());
    std::size_t at = text.find("64'h");
    REQUIRE(at != std::string::npos);
    std::string digits;
    for (char c : text.substr(at + 4, 19))
      if (c != '_') digits += c;
    REQUIRE(digits.size() == 16);
    TrimTable table = logic_trim_table(hand());
    for (int band = 0; band < 16; ++band) {
      CAPTURE(band);
      CHECK(table[band] == std::stoul(digits.substr(15 - band, 1), nullptr, 16));
    }
  }

  TEST_CASE("the widest and narrowest loops are found in either band order") {
    Params params = hand();
    TrimTable low{}, high{};
    high.fill(15);
    for (int band : {5, 7}) {
      CAPTURE(band);
      TrimTable one_high = low, one_low = high;
      one_high[band] = 15;
      one_low[band] = 0;
      Bandwidth widest = bandwidth(params, one_high);
      Bandwidth narrowest = bandwidth(params, one_low);
      CHECK(widest.max_band == band);
      CHECK(narrowest.min_band == band);
      CHECK(widest.max_hz > 1.8 * widest.min_hz);
      CHECK(narrowest.max_hz > 1.8 * narrowest.min_hz);
    }
    CHECK(bandwidth(params, high).min_hz > bandwidth(params, low).max_hz);
  }

  TEST_CASE("drift of a curve shifted 94 mV up when hot, both ways") {
    // Bands accepted inside 0.48 to 0.72 V when cold end 94 mV higher when hot, so the
    // worst reaches 0.80 V less 0.014 V (cold to hot), and the lowest accepted hot lock
    // point falls to 0.386 V when cold. The 5 MHz target grid lands within 16 mV of the
    // window's edges.
    std::filesystem::create_directories(TEST_SCRATCH);
    std::string hot = std::string(TEST_SCRATCH) + "/hot.txt";
    {
      std::ifstream in(std::string(TEST_CASES) + "/hand_tt.txt");
      std::ofstream out(hot);
      std::string line;
      while (std::getline(in, line)) {
        if (line.rfind("osc_vctrl_v", 0) == 0) line = "osc_vctrl_v = 0.444 0.594 0.744 0.894";
        out << line << "\n";
      }
    }
    Params cold = Params::load_subset(std::string(TEST_CASES) + "/hand_tt.txt", drift_entries());
    Params warm = Params::load_subset(hot, drift_entries());
    Drift forward = drift(cold, warm);
    CHECK(forward.cold_to_hot_v >= -0.014 - 1e-9);
    CHECK(forward.cold_to_hot_v < 0.002);
    CHECK(forward.hot_to_cold_v >= 0.036 - 1e-9);
    CHECK(forward.hot_to_cold_v < 0.052);
    CHECK(forward.margin_v == doctest::Approx(forward.cold_to_hot_v));

    // Swapping the files swaps the two directions
    Drift backward = drift(warm, cold);
    CHECK(backward.cold_to_hot_v == doctest::Approx(forward.hot_to_cold_v));
    CHECK(backward.hot_to_cold_v == doctest::Approx(forward.cold_to_hot_v));
  }
}
