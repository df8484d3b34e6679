#include "tilesynth/linear.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

namespace tilesynth {

namespace {

constexpr double pi = 3.14159265358979323846;

// search range and grid of the closed-loop search
constexpr double search_low_hz = 1e2;
constexpr double search_high_hz = 1e11;
constexpr int points_per_decade = 400;

std::complex<double> laplace(double f_hz) { return {0.0, 2.0 * pi * f_hz}; }

void require(bool ok, const std::string& what) {
  if (!ok) throw std::invalid_argument("loop gain: " + what);
}

// Bisection on log f between a point where above() holds and one where it does not.
double bisect_log(double f_true, double f_false, const std::function<bool(double)>& above) {
  double low = std::log(f_true), high = std::log(f_false);
  for (int step = 0; step < 80; ++step) {
    const double middle = 0.5 * (low + high);
    if (above(std::exp(middle)))
      low = middle;
    else
      high = middle;
  }
  return std::exp(0.5 * (low + high));
}

std::vector<double> search_grid() {
  const int decades = static_cast<int>(std::lround(std::log10(search_high_hz / search_low_hz)));
  std::vector<double> grid;
  for (int i = 0; i <= decades * points_per_decade; ++i)
    grid.push_back(search_low_hz * std::pow(10.0, static_cast<double>(i) / points_per_decade));
  return grid;
}

}  // namespace

void check_loop_gain(const LoopGain& gain) {
  auto positive = [](double value) { return std::isfinite(value) && value > 0.0; };
  auto non_negative = [](double value) { return std::isfinite(value) && value >= 0.0; };
  require(positive(gain.icp_a), "icp_a must be positive");
  require(positive(gain.kvco_hz_per_v), "kvco_hz_per_v must be positive");
  require(positive(gain.r1_ohm), "r1_ohm must be positive");
  require(positive(gain.c1_f), "c1_f must be positive");
  require(non_negative(gain.c2_f), "c2_f must not be negative");
  require(non_negative(gain.r3_ohm), "r3_ohm must not be negative");
  require(non_negative(gain.c3_f), "c3_f must not be negative");
  require(gain.divide_ratio >= 1, "divide_ratio must be at least 1");
  require(positive(gain.fref_hz), "fref_hz must be positive");
}

std::complex<double> filter_transimpedance(const LoopGain& gain, double f_hz) {
  const auto s = laplace(f_hz);
  const auto y1 = s * gain.c1_f / (1.0 + s * gain.r1_ohm * gain.c1_f);
  const auto y2 = s * gain.c2_f;
  const auto y3 = s * gain.c3_f / (1.0 + s * gain.r3_ohm * gain.c3_f);
  const auto pump_node = 1.0 / (y1 + y2 + y3);
  return pump_node / (1.0 + s * gain.r3_ohm * gain.c3_f);
}

std::complex<double> r1_to_vctrl(const LoopGain& gain, double f_hz) {
  // R1 noise in series with C1 acts as a current e Y1 into the pump node.
  const auto s = laplace(f_hz);
  const auto y1 = s * gain.c1_f / (1.0 + s * gain.r1_ohm * gain.c1_f);
  return y1 * filter_transimpedance(gain, f_hz);
}

std::complex<double> r3_to_vctrl(const LoopGain& gain, double f_hz) {
  // With no C3 no current flows in R3, so its noise reaches Vctrl unattenuated.
  if (gain.c3_f == 0.0) return {1.0, 0.0};
  const auto s = laplace(f_hz);
  const auto y1 = s * gain.c1_f / (1.0 + s * gain.r1_ohm * gain.c1_f);
  const auto y2 = s * gain.c2_f;
  const auto source = 1.0 / (y1 + y2);
  const auto z3 = 1.0 / (s * gain.c3_f);
  return z3 / (source + gain.r3_ohm + z3);
}

std::complex<double> open_loop_gain(const LoopGain& gain, double f_hz) {
  check_loop_gain(gain);
  require(std::isfinite(f_hz) && f_hz > 0.0, "frequency must be positive");
  const auto s = laplace(f_hz);
  const double detector = gain.icp_a / (2.0 * pi);
  const auto oscillator = 2.0 * pi * gain.kvco_hz_per_v / s;
  return detector * filter_transimpedance(gain, f_hz) * oscillator / static_cast<double>(gain.divide_ratio);
}

std::complex<double> closed_loop_gain(const LoopGain& gain, double f_hz) {
  const auto g = open_loop_gain(gain, f_hz);
  return static_cast<double>(gain.divide_ratio) * g / (1.0 + g);
}

ClosedLoop closed_loop(const LoopGain& gain) {
  check_loop_gain(gain);
  const double n = gain.divide_ratio;
  auto magnitude = [&](double f) { return std::abs(closed_loop_gain(gain, f)) / n; };
  const double half_power = 1.0 / std::sqrt(2.0);

  const auto grid = search_grid();
  ClosedLoop result{0.0, 0.0};
  double best = magnitude(grid.front());
  std::size_t best_index = 0;
  for (std::size_t i = 1; i < grid.size(); ++i) {
    const double value = magnitude(grid[i]);
    if (value > best) {
      best = value;
      best_index = i;
    }
    if (value < half_power) {
      result.bandwidth_hz =
          bisect_log(grid[i - 1], grid[i], [&](double f) { return magnitude(f) >= half_power; });
      break;
    }
  }
  if (result.bandwidth_hz == 0.0)
    throw std::runtime_error("closed loop: no -3 dB frequency between 100 Hz and 100 GHz");
  if (magnitude(grid.front()) < half_power)
    throw std::runtime_error("closed loop: |H/N| is already under -3 dB at 100 Hz");

  // golden-section refinement of the peak between the grid neighbours
  if (best_index > 0 && best_index + 1 < grid.size()) {
    double low = std::log(grid[best_index - 1]), high = std::log(grid[best_index + 1]);
    const double ratio = 0.5 * (std::sqrt(5.0) - 1.0);
    for (int step = 0; step < 80; ++step) {
      const double a = high - ratio * (high - low), b = low + ratio * (high - low);
      if (magnitude(std::exp(a)) > magnitude(std::exp(b)))
        high = b;
      else
        low = a;
    }
    best = std::max(best, magnitude(std::exp(0.5 * (low + high))));
  }
  result.peaking_db = std::max(0.0, 20.0 * std::log10(best));
  return result;
}

double crossover_hz(const LoopGain& gain) {
  check_loop_gain(gain);
  const auto grid = search_grid();
  auto above = [&](double f) { return std::abs(open_loop_gain(gain, f)) >= 1.0; };
  if (!above(grid.front())) throw std::runtime_error("loop gain: |G| is under 1 at 100 Hz");
  for (std::size_t i = 1; i < grid.size(); ++i)
    if (!above(grid[i])) return bisect_log(grid[i - 1], grid[i], above);
  throw std::runtime_error("loop gain: no crossover between 100 Hz and 100 GHz");
}

double phase_margin_deg(const LoopGain& gain) {
  const auto g = open_loop_gain(gain, crossover_hz(gain));
  return 180.0 + std::arg(g) * 180.0 / pi;
}

}  // namespace tilesynth
