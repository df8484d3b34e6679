#include "tilesynth/noise.hpp"

#include <cmath>
#include <complex>
#include <stdexcept>

namespace tilesynth {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double boltzmann = 1.380649e-23;
constexpr int intervals_per_decade = 500;

void require(bool ok, const std::string& what) {
  if (!ok) throw std::invalid_argument("noise: " + what);
}

bool usable(double value) { return std::isfinite(value) && value >= 0.0; }

}  // namespace

NoiseDensities noise_densities(const Params& params) {
  NoiseDensities noise;
  noise.ref_white_rad2_hz = params.number("noise_ref_white_rad2_hz");
  noise.ref_flicker_rad2 = params.number("noise_ref_flicker_rad2");
  noise.div_white_rad2_hz = params.number("noise_div_white_rad2_hz");
  noise.div_flicker_rad2 = params.number("noise_div_flicker_rad2");
  noise.cp_white_a2_hz = params.number("noise_cp_white_a2_hz");
  noise.cp_flicker_a2 = params.number("noise_cp_flicker_a2");
  noise.bias_cp_white_a2_hz = params.number("noise_bias_cp_white_a2_hz");
  noise.bias_cp_flicker_a2 = params.number("noise_bias_cp_flicker_a2");
  noise.vco_f2_rad2hz = params.number("noise_vco_f2_rad2hz");
  noise.vco_f3_rad2hz2 = params.number("noise_vco_f3_rad2hz2");
  noise.bias_vco_f2_rad2hz = params.number("noise_bias_vco_f2_rad2hz");
  noise.bias_vco_f3_rad2hz2 = params.number("noise_bias_vco_f3_rad2hz2");
  noise.r1_ohm = params.number("lpf_r1_ohm");
  noise.r3_ohm = params.number("lpf_r3_ohm");
  noise.temp_c = params.number("temp_c");
  return noise;
}

double reference_to_output(const LoopGain& gain, double f_hz) {
  return std::norm(closed_loop_gain(gain, f_hz));
}

double pump_to_output(const LoopGain& gain, double f_hz) {
  // A pump current i stands for a detector phase of 2 pi i / Icp.
  const double scale = 2.0 * pi / gain.icp_a;
  return scale * scale * reference_to_output(gain, f_hz);
}

double vctrl_to_output(const LoopGain& gain, double f_hz) {
  const double oscillator = gain.kvco_hz_per_v / f_hz;  // 2 pi Kvco / (2 pi f)
  return oscillator * oscillator * oscillator_to_output(gain, f_hz);
}

double oscillator_to_output(const LoopGain& gain, double f_hz) {
  return std::norm(1.0 / (1.0 + open_loop_gain(gain, f_hz)));
}

double integrate_log(const std::function<double(double)>& density, double f_low, double f_high) {
  require(std::isfinite(f_low) && std::isfinite(f_high) && f_low > 0.0 && f_high > f_low,
          "integration band must be 0 < f_low < f_high");
  const double span = std::log(f_high / f_low);
  int intervals = static_cast<int>(std::ceil(span / std::log(10.0) * intervals_per_decade));
  intervals += intervals % 2;
  const double step = span / intervals;
  auto term = [&](int i) {
    const double f = f_low * std::exp(i * step);
    const double value = density(f) * f;
    if (!std::isfinite(value)) throw std::runtime_error("noise: density is not finite at " + std::to_string(f) + " Hz");
    return value;
  };
  double sum = term(0) + term(intervals);
  for (int i = 1; i < intervals; ++i) sum += term(i) * (i % 2 ? 4.0 : 2.0);
  return sum * step / 3.0;
}

double phase_to_jitter_ps(double phase_variance_rad2, double f0_hz) {
  require(usable(phase_variance_rad2), "phase variance must not be negative");
  require(std::isfinite(f0_hz) && f0_hz > 0.0, "f0_hz must be positive");
  return std::sqrt(phase_variance_rad2) / (2.0 * pi * f0_hz) * 1e12;
}

NoiseReport integrate_noise(const Params& params, const LoopGain& gain, double pump_duty, double f0_hz) {
  return integrate_noise(noise_densities(params), gain, pump_duty, f0_hz);
}

std::vector<SourceDensity> output_densities(const NoiseDensities& noise, const LoopGain& gain, double pump_duty) {
  check_loop_gain(gain);
  require(std::isfinite(pump_duty) && pump_duty >= 0.0 && pump_duty <= 1.0, "pump_duty must lie in 0 to 1");
  const double entries[] = {noise.ref_white_rad2_hz, noise.ref_flicker_rad2, noise.div_white_rad2_hz,
                            noise.div_flicker_rad2, noise.cp_white_a2_hz, noise.cp_flicker_a2,
                            noise.bias_cp_white_a2_hz, noise.bias_cp_flicker_a2, noise.vco_f2_rad2hz,
                            noise.vco_f3_rad2hz2, noise.bias_vco_f2_rad2hz, noise.bias_vco_f3_rad2hz2,
                            noise.r1_ohm, noise.r3_ohm};
  for (double value : entries) require(usable(value), "densities and resistances must not be negative");
  require(std::isfinite(noise.temp_c) && noise.temp_c > -273.15, "temp_c must be above absolute zero");

  auto white_flicker = [](double white, double flicker) {
    return [white, flicker](double f) { return white + flicker / f; };
  };
  auto free_running = [](double f2, double f3) {
    return [f2, f3](double f) { return f2 / (f * f) + f3 / (f * f * f); };
  };

  // The pump sources reach the filter only while switched on, so their
  // density is scaled by the duty, flicker included.
  const auto reference = white_flicker(noise.ref_white_rad2_hz, noise.ref_flicker_rad2);
  const auto divider = white_flicker(noise.div_white_rad2_hz, noise.div_flicker_rad2);
  const auto pump = white_flicker(pump_duty * noise.cp_white_a2_hz, pump_duty * noise.cp_flicker_a2);
  const auto bias_pump = white_flicker(pump_duty * noise.bias_cp_white_a2_hz, pump_duty * noise.bias_cp_flicker_a2);
  const auto oscillator = free_running(noise.vco_f2_rad2hz, noise.vco_f3_rad2hz2);
  const auto bias_oscillator = free_running(noise.bias_vco_f2_rad2hz, noise.bias_vco_f3_rad2hz2);
  const double kt4 = 4.0 * boltzmann * (noise.temp_c + 273.15);
  const double r1 = noise.r1_ohm, r3 = noise.r3_ohm;

  // The densities outlive this call, so they hold copies.
  return {
      {"vco", [=](double f) { return oscillator(f) * oscillator_to_output(gain, f); }},
      {"cp", [=](double f) { return pump(f) * pump_to_output(gain, f); }},
      {"lpf",
       [=](double f) {
         const double vctrl = kt4 * r1 * std::norm(r1_to_vctrl(gain, f)) + kt4 * r3 * std::norm(r3_to_vctrl(gain, f));
         return vctrl * vctrl_to_output(gain, f);
       }},
      {"ref", [=](double f) { return reference(f) * reference_to_output(gain, f); }},
      {"div", [=](double f) { return divider(f) * reference_to_output(gain, f); }},
      {"bias",
       [=](double f) {
         return bias_pump(f) * pump_to_output(gain, f) + bias_oscillator(f) * oscillator_to_output(gain, f);
       }},
  };
}

NoiseReport integrate_noise(const NoiseDensities& noise, const LoopGain& gain, double pump_duty, double f0_hz) {
  const auto densities = output_densities(noise, gain, pump_duty);
  require(std::isfinite(f0_hz) && f0_hz > 0.0, "f0_hz must be positive");

  NoiseReport report;
  for (const auto& source : densities) {
    const double variance = integrate_log(source.density, jitter_band_low_hz, jitter_band_high_hz);
    report.sources.push_back({source.name, phase_to_jitter_ps(variance, f0_hz)});
  }

  double total = 0.0;
  for (const auto& source : report.sources) total += source.jitter_ps * source.jitter_ps;
  report.jitter_ps = std::sqrt(total);
  return report;
}

}  // namespace tilesynth
