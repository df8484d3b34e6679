#include <doctest/doctest.h>

#include <Eigen/Dense>
#include <cmath>
#include <complex>
#include <limits>
#include <stdexcept>

#include "tilesynth/linear.hpp"

using tilesynth::LoopGain;

namespace {

constexpr double pi = 3.14159265358979323846;

// plan's nominal loop: 300 uA, 350 MHz/V, 6 k, 72 p, 2.4 p, 5 k, 0.5 p, N 30
LoopGain nominal() { return {300e-6, 350e6, 6e3, 72e-12, 2.4e-12, 5e3, 0.5e-12, 30, 200e6}; }

// Z(s) = (1 + s R1 C1) / (s (a0 + a1 s + a2 s^2)), written out by hand
std::complex<double> expanded_impedance(const LoopGain& g, double f) {
  const std::complex<double> s(0.0, 2.0 * pi * f);
  const double a0 = g.c1_f + g.c2_f + g.c3_f;
  const double a1 = g.c1_f * g.c3_f * g.r3_ohm + g.c2_f * g.c3_f * g.r3_ohm + g.c1_f * g.c2_f * g.r1_ohm +
                    g.c1_f * g.c3_f * g.r1_ohm;
  const double a2 = g.c1_f * g.c2_f * g.c3_f * g.r1_ohm * g.r3_ohm;
  return (1.0 + s * g.r1_ohm * g.c1_f) / (s * (a0 + a1 * s + a2 * s * s));
}

std::complex<double> expanded_gain(const LoopGain& g, double f) {
  const std::complex<double> s(0.0, 2.0 * pi * f);
  return g.icp_a * g.kvco_hz_per_v * expanded_impedance(g, f) / (s * static_cast<double>(g.divide_ratio));
}

double expanded_magnitude(const LoopGain& g, double f) {
  const auto open = expanded_gain(g, f);
  return std::abs(open / (1.0 + open));
}

// Nodal solve of the filter: nodes pump, c1 top, vctrl. A series source e in R1
// or R3 enters as its Norton pair e/R at both ends.
Eigen::Vector3cd solve_filter(const LoopGain& g, double f, std::complex<double> pump, double e1, double e3) {
  const std::complex<double> s(0.0, 2.0 * pi * f);
  const double g1 = 1.0 / g.r1_ohm, g3 = 1.0 / g.r3_ohm;
  Eigen::Matrix3cd y;
  y << g1 + s * g.c2_f + g3, -g1, -g3,
       -g1, g1 + s * g.c1_f, 0.0,
       -g3, 0.0, g3 + s * g.c3_f;
  Eigen::Vector3cd current;
  current << pump - e1 * g1 - e3 * g3, e1 * g1, e3 * g3;
  return y.fullPivLu().solve(current);
}

}  // namespace

TEST_CASE("open-loop gain matches the expanded third-order form") {
  const auto g = nominal();
  for (double f : {1e4, 1e5, 1e6, 3e6, 1e7, 1e8}) {
    const auto model = tilesynth::open_loop_gain(g, f);
    const auto hand = expanded_gain(g, f);
    CHECK(std::abs(model - hand) / std::abs(hand) < 1e-9);
  }
  // by hand at 1 MHz: -1.551 - 3.030j
  const auto at_1mhz = tilesynth::open_loop_gain(g, 1e6);
  CHECK(at_1mhz.real() == doctest::Approx(-1.55146).epsilon(1e-4));
  CHECK(at_1mhz.imag() == doctest::Approx(-3.02973).epsilon(1e-4));
}

TEST_CASE("filter transfers match a nodal solve") {
  const auto g = nominal();
  for (double f : {1e4, 3e5, 2e6, 2e7, 1e8}) {
    const auto pump = solve_filter(g, f, 1.0, 0.0, 0.0);
    CHECK(std::abs(tilesynth::filter_transimpedance(g, f) - pump(2)) / std::abs(pump(2)) < 1e-9);
    const auto r1 = solve_filter(g, f, 0.0, 1.0, 0.0);
    CHECK(std::abs(std::abs(tilesynth::r1_to_vctrl(g, f)) - std::abs(r1(2))) / std::abs(r1(2)) < 1e-9);
    const auto r3 = solve_filter(g, f, 0.0, 0.0, 1.0);
    CHECK(std::abs(std::abs(tilesynth::r3_to_vctrl(g, f)) - std::abs(r3(2))) / std::abs(r3(2)) < 1e-9);
  }
}

TEST_CASE("nominal loop: bandwidth, peaking, crossover and margin") {
  // Reference figures from a separate bisection on the expanded form:
  // 4.9544 MHz, 0.8698 dB, crossover 3.0691 MHz, margin 62.59 degrees.
  const auto g = nominal();
  const auto loop = tilesynth::closed_loop(g);
  CHECK(loop.bandwidth_hz == doctest::Approx(4.95437e6).epsilon(1e-4));
  CHECK(loop.peaking_db == doctest::Approx(0.86982).epsilon(1e-4));
  CHECK(expanded_magnitude(g, loop.bandwidth_hz) == doctest::Approx(1.0 / std::sqrt(2.0)).epsilon(1e-6));
  CHECK(tilesynth::crossover_hz(g) == doctest::Approx(3.06911e6).epsilon(1e-4));
  CHECK(tilesynth::phase_margin_deg(g) == doctest::Approx(62.586).epsilon(1e-4));

  // the peak is the largest value of a dense scan of the expanded form
  double largest = 0.0;
  for (int i = 0; i <= 40000; ++i) largest = std::max(largest, expanded_magnitude(g, std::pow(10.0, 5.0 + i / 20000.0)));
  CHECK(loop.peaking_db == doctest::Approx(20.0 * std::log10(largest)).epsilon(1e-6));
}

TEST_CASE("first-order loop: the bandwidth is Icp R1 Kvco / (2 pi N) with no peaking") {
  LoopGain g{300e-6, 350e6, 6e3, 1.0, 0.0, 0.0, 0.0, 30, 200e6};
  const double corner = g.icp_a * g.r1_ohm * g.kvco_hz_per_v / (2.0 * pi * g.divide_ratio);
  const auto loop = tilesynth::closed_loop(g);
  CHECK(loop.bandwidth_hz == doctest::Approx(corner).epsilon(1e-6));
  CHECK(loop.peaking_db < 1e-6);
}

TEST_CASE("bandwidth rises with the pump current") {
  auto g = nominal();
  double previous = 0.0;
  for (double icp : {200e-6, 300e-6, 400e-6, 500e-6}) {
    g.icp_a = icp;
    const double bandwidth = tilesynth::closed_loop(g).bandwidth_hz;
    CHECK(bandwidth > previous * 1.1);
    previous = bandwidth;
  }
  // from 250 to 500 uA the bandwidth grows by less than the current
  g.icp_a = 250e-6;
  const double low = tilesynth::closed_loop(g).bandwidth_hz;
  g.icp_a = 500e-6;
  const double high = tilesynth::closed_loop(g).bandwidth_hz;
  CHECK(high / low > 1.3);
  CHECK(high / low < 2.0);
}

TEST_CASE("peaking rises as C2 grows toward C1") {
  auto g = nominal();
  double previous = -1.0;
  for (double c2 : {1.2e-12, 2.4e-12, 4.8e-12, 9.6e-12, 19.2e-12}) {
    g.c2_f = c2;
    const double peaking = tilesynth::closed_loop(g).peaking_db;
    CHECK(peaking > previous);
    previous = peaking;
  }
  // separate scan of the expanded form at C2 = 9.6 pF gives 3.149 dB
  g.c2_f = 9.6e-12;
  CHECK(tilesynth::closed_loop(g).peaking_db == doctest::Approx(3.1489).epsilon(1e-3));
}

TEST_CASE("an unusable loop gain is refused") {
  const double nan = std::numeric_limits<double>::quiet_NaN();
  auto g = nominal();
  g.icp_a = 0.0;
  CHECK_THROWS_AS(tilesynth::closed_loop(g), std::invalid_argument);
  g = nominal();
  g.divide_ratio = 0;
  CHECK_THROWS_AS(tilesynth::open_loop_gain(g, 1e6), std::invalid_argument);
  g = nominal();
  g.kvco_hz_per_v = nan;
  CHECK_THROWS_AS(tilesynth::closed_loop(g), std::invalid_argument);
  g = nominal();
  g.c3_f = -1e-12;
  CHECK_THROWS_AS(tilesynth::closed_loop(g), std::invalid_argument);
  CHECK_THROWS_AS(tilesynth::open_loop_gain(nominal(), 0.0), std::invalid_argument);
}
