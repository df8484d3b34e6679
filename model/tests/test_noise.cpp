#include <doctest/doctest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <stdexcept>
#include <string>

#include "tilesynth/noise.hpp"

using tilesynth::LoopGain;
using tilesynth::NoiseDensities;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double boltzmann = 1.380649e-23;
constexpr double f_low = 1e4, f_high = 1e8, f0 = 6e9;

// First-order loop: C2 = C3 = 0 and a C1 so large that Z = R1, so that
// H/N = 1 / (1 + j f / fc) with fc = Icp R1 Kvco / (2 pi N).
LoopGain first_order(double kvco) { return {300e-6, kvco, 6e3, 1.0, 0.0, 0.0, 0.0, 30, 200e6}; }
double corner(const LoopGain& g) { return g.icp_a * g.r1_ohm * g.kvco_hz_per_v / (2.0 * pi * g.divide_ratio); }

// integral of 1 / (1 + (f/fc)^2) over the jitter band
double lowpass_integral(double fc) { return fc * (std::atan(f_high / fc) - std::atan(f_low / fc)); }

double jitter_ps(double variance) { return std::sqrt(variance) / (2.0 * pi * f0) * 1e12; }

double source(const tilesynth::NoiseReport& report, const std::string& name) {
  for (const auto& s : report.sources)
    if (s.name == name) return s.jitter_ps;
  FAIL("no source " << name);
  return 0.0;
}

std::string band_line(int band) {
  const double top = 6.6 - 0.08 * band;
  std::string line = "osc_band" + std::to_string(band) + "_ghz =";
  for (double step : {0.15, 0.1, 0.05, 0.0}) line += " " + std::to_string(top - step);
  return line;
}

// a whole parameter file with every entry in range
std::string parameter_file(bool with_vco_noise) {
  const auto path = (std::filesystem::temp_directory_path() / "tilesynth_test_noise_params.txt").string();
  std::ofstream out(path);
  out << "# written by test_noise\n"
      << "vdd_v = 1.2\ntemp_c = 27\ndivide_ratio = 30\n"
      << "osc_vctrl_v = 0.35 0.5 0.65 0.8\n";
  for (int band = 0; band < 16; ++band) out << band_line(band) << "\n";
  out << "cp_up_ua =";
  for (int trim = 0; trim < 16; ++trim) out << " " << 200 + 20 * trim;
  out << "\ncp_dn_ua =";
  for (int trim = 0; trim < 16; ++trim) out << " " << 200 + 20 * trim;
  out << "\ncp_leak_na = 0\ncp_offset_ps = 0\n"
      << "pfd_reset_ps = 180\npfd_dead_zone_ps = 0\npfd_hit_lead_ps = 150\npfd_hit_lag_ps = 150\npfd_guard_ns = 1.2\n"
      << "pfd_error_ps = -100 -30 0 30 100\npfd_charge_ps = -100 -30 0 30 100\n"
      << "div_delay_ps = 500\nref_delay_ps = 100\n"
      << "lpf_r1_ohm = 6000\nlpf_r3_ohm = 5000\nlpf_c1_f = 7.2e-11\nlpf_c2_f = 2.4e-12\nlpf_c3_f = 5e-13\n"
      << "lpf_park_ohm = 520\nlpf_park_v = 0.6\nlpf_leak_na = 0\n"
      << "vmon_lo_v = 0.48\nvmon_hi_v = 0.72\nbias_startup_ns = 100\nout_gate_ns = 10\n"
      << "noise_ref_white_rad2_hz = 2e-16\nnoise_ref_flicker_rad2 = 1e-13\n"
      << "noise_div_white_rad2_hz = 1e-16\nnoise_div_flicker_rad2 = 5e-14\n"
      << "noise_cp_white_a2_hz = 1e-23\nnoise_cp_flicker_a2 = 1e-19\n"
      << "noise_bias_cp_white_a2_hz = 2e-24\nnoise_bias_cp_flicker_a2 = 3e-20\n";
  if (with_vco_noise) out << "noise_vco_f2_rad2hz = 2\nnoise_vco_f3_rad2hz2 = 1e4\n";
  out << "noise_bias_vco_f2_rad2hz = 0.1\nnoise_bias_vco_f3_rad2hz2 = 2e3\n";
  return path;
}

}  // namespace

TEST_CASE("log integration of known densities") {
  CHECK(tilesynth::integrate_log([](double) { return 3e-16; }, f_low, f_high) ==
        doctest::Approx(3e-16 * (f_high - f_low)).epsilon(1e-9));
  CHECK(tilesynth::integrate_log([](double f) { return 1.0 / f; }, f_low, f_high) ==
        doctest::Approx(std::log(1e4)).epsilon(1e-9));
  CHECK(tilesynth::integrate_log([](double f) { return 1.0 / (f * f); }, f_low, f_high) ==
        doctest::Approx(1.0 / f_low - 1.0 / f_high).epsilon(1e-9));
  CHECK_THROWS(tilesynth::integrate_log([](double) { return 1.0; }, f_high, f_low));
}

TEST_CASE("white reference phase through a loop far wider than the band") {
  // fc near 100 GHz, so |H|^2 = N^2 within 1e-6 over the band
  const auto g = first_order(1.05e13);
  NoiseDensities noise;
  noise.ref_white_rad2_hz = 1e-16;
  const auto report = tilesynth::integrate_noise(noise, g, 0.05, f0);
  const double expected = jitter_ps(1e-16 * 30.0 * 30.0 * (f_high - f_low));
  CHECK(source(report, "ref") == doctest::Approx(expected).epsilon(1e-5));
  CHECK(report.jitter_ps == doctest::Approx(expected).epsilon(1e-5));
  CHECK(source(report, "vco") == 0.0);
}

TEST_CASE("1/f^2 oscillator noise through a first-order high-pass") {
  const auto g = first_order(350e6);
  const double fc = corner(g);
  NoiseDensities noise;
  noise.vco_f2_rad2hz = 5.0;
  const auto report = tilesynth::integrate_noise(noise, g, 0.05, f0);
  // integral of (a / f^2) f^2 / (f^2 + fc^2) = a / fc (atan(f2/fc) - atan(f1/fc))
  const double expected = jitter_ps(5.0 / (fc * fc) * lowpass_integral(fc));
  CHECK(source(report, "vco") == doctest::Approx(expected).epsilon(1e-6));

  // the bias block's oscillator part takes the same path
  NoiseDensities bias;
  bias.bias_vco_f2_rad2hz = 5.0;
  CHECK(source(tilesynth::integrate_noise(bias, g, 0.05, f0), "bias") == doctest::Approx(expected).epsilon(1e-9));
}

TEST_CASE("pump current noise, scaled by the duty, through the first-order loop") {
  const auto g = first_order(350e6);
  const double fc = corner(g);
  NoiseDensities noise;
  noise.cp_white_a2_hz = 4e-23;
  const double duty = 0.04;
  const double gain = 2.0 * pi * 30.0 / g.icp_a;  // output radians per ampere in band
  const double expected = jitter_ps(duty * 4e-23 * gain * gain * lowpass_integral(fc));
  const auto report = tilesynth::integrate_noise(noise, g, duty, f0);
  CHECK(source(report, "cp") == doctest::Approx(expected).epsilon(1e-6));
  // a quarter of the duty halves the jitter
  CHECK(source(tilesynth::integrate_noise(noise, g, duty / 4.0, f0), "cp") == doctest::Approx(expected / 2.0).epsilon(1e-9));
  NoiseDensities bias;
  bias.bias_cp_white_a2_hz = 4e-23;
  CHECK(source(tilesynth::integrate_noise(bias, g, duty, f0), "bias") == doctest::Approx(expected).epsilon(1e-9));
}

TEST_CASE("R1 thermal noise: Vctrl follows it directly when C1 is a short") {
  const auto g = first_order(350e6);
  const double fc = corner(g);
  NoiseDensities noise;
  noise.r1_ohm = 6e3;
  noise.temp_c = 27.0;
  // Vctrl noise 4kTR1 through Kvco/f and the high-pass f^2/(f^2+fc^2)
  const double density = 4.0 * boltzmann * 300.15 * 6e3;
  const double expected = jitter_ps(density * g.kvco_hz_per_v * g.kvco_hz_per_v / (fc * fc) * lowpass_integral(fc));
  const auto report = tilesynth::integrate_noise(noise, g, 0.05, f0);
  CHECK(source(report, "lpf") == doctest::Approx(expected).epsilon(1e-6));
  // twice the absolute temperature, twice the variance
  noise.temp_c = 2.0 * 300.15 - 273.15;
  CHECK(source(tilesynth::integrate_noise(noise, g, 0.05, f0), "lpf") ==
        doctest::Approx(expected * std::sqrt(2.0)).epsilon(1e-9));
}

TEST_CASE("flicker of the reference rises the in-band jitter by ln(f2/f1)") {
  const auto g = first_order(1.05e13);
  NoiseDensities noise;
  noise.div_flicker_rad2 = 1e-13;
  const double expected = jitter_ps(1e-13 * 900.0 * std::log(f_high / f_low));
  CHECK(source(tilesynth::integrate_noise(noise, g, 0.05, f0), "div") == doctest::Approx(expected).epsilon(1e-5));
}

TEST_CASE("report: every source once, total as root sum of squares") {
  const LoopGain g{300e-6, 350e6, 6e3, 72e-12, 2.4e-12, 5e3, 0.5e-12, 30, 200e6};
  const auto report = tilesynth::integrate_noise(tilesynth::Params::load(parameter_file(true)), g, 0.036, f0);
  REQUIRE(report.sources.size() == 6);
  const char* names[] = {"vco", "cp", "lpf", "ref", "div", "bias"};
  double total = 0.0;
  for (std::size_t i = 0; i < 6; ++i) {
    CHECK(report.sources[i].name == names[i]);
    CHECK(report.sources[i].jitter_ps > 0.0);
    total += report.sources[i].jitter_ps * report.sources[i].jitter_ps;
  }
  CHECK(report.jitter_ps == doctest::Approx(std::sqrt(total)).epsilon(1e-12));
}

TEST_CASE("missing entries and unusable inputs are refused") {
  const LoopGain g{300e-6, 350e6, 6e3, 72e-12, 2.4e-12, 5e3, 0.5e-12, 30, 200e6};
  CHECK_THROWS([&] {
    const auto params = tilesynth::Params::load(parameter_file(false));
    tilesynth::integrate_noise(params, g, 0.036, f0);
  }());
  NoiseDensities noise;
  CHECK_THROWS_AS(tilesynth::integrate_noise(noise, g, -0.1, f0), std::invalid_argument);
  CHECK_THROWS_AS(tilesynth::integrate_noise(noise, g, 1.5, f0), std::invalid_argument);
  CHECK_THROWS_AS(tilesynth::integrate_noise(noise, g, 0.036, 0.0), std::invalid_argument);
  noise.cp_white_a2_hz = -1e-24;
  CHECK_THROWS_AS(tilesynth::integrate_noise(noise, g, 0.036, f0), std::invalid_argument);
}

TEST_CASE("output densities integrate to the reported jitter, source by source") {
  const LoopGain g{300e-6, 350e6, 6e3, 72e-12, 2.4e-12, 5e3, 0.5e-12, 30, 200e6};
  const auto noise = tilesynth::noise_densities(tilesynth::Params::load(parameter_file(true)));
  const auto report = tilesynth::integrate_noise(noise, g, 0.036, f0);
  const auto densities = tilesynth::output_densities(noise, g, 0.036);
  REQUIRE(densities.size() == report.sources.size());

  // Trapezoids in log f on a fine grid, independent of the Simpson sum behind the report
  const int steps = 4 * 4000;
  double total = 0.0;
  for (std::size_t i = 0; i < densities.size(); ++i) {
    CHECK(densities[i].name == report.sources[i].name);
    double variance = 0.0, lowest = 1.0;
    double last = densities[i].density(f_low) * f_low;
    for (int k = 1; k <= steps; ++k) {
      const double f = f_low * std::pow(f_high / f_low, static_cast<double>(k) / steps);
      const double value = densities[i].density(f) * f;
      lowest = std::min(lowest, value);
      variance += 0.5 * (value + last) * std::log(f_high / f_low) / steps;
      last = value;
    }
    CHECK(lowest > 0.0);
    CHECK(jitter_ps(variance) == doctest::Approx(report.sources[i].jitter_ps).epsilon(1e-5));
    total += variance;
  }
  CHECK(jitter_ps(total) == doctest::Approx(report.jitter_ps).epsilon(1e-5));

  // the densities are refused on the same inputs as the report
  CHECK_THROWS_AS(tilesynth::output_densities(noise, g, 1.5), std::invalid_argument);
}
