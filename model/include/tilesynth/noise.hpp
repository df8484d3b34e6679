// Integrated jitter of the locked loop from the block noise estimates
#pragma once

#include <functional>
#include <string>
#include <vector>

#include "tilesynth/linear.hpp"
#include "tilesynth/model.hpp"

namespace tilesynth {

struct NoiseSource {
  std::string name;  // vco, cp, lpf, ref, div, bias
  double jitter_ps;
};

struct NoiseReport {
  std::vector<NoiseSource> sources;
  double jitter_ps;  // root sum of squares of the sources
};

// Single-sided densities, as the parameter file gives them. The white and flicker
// parts are S(f) = white + flicker / f, and the oscillator S(f) = f2 / f^2 + f3 / f^3.
struct NoiseDensities {
  double ref_white_rad2_hz = 0, ref_flicker_rad2 = 0;
  double div_white_rad2_hz = 0, div_flicker_rad2 = 0;
  double cp_white_a2_hz = 0, cp_flicker_a2 = 0;
  double bias_cp_white_a2_hz = 0, bias_cp_flicker_a2 = 0;
  double vco_f2_rad2hz = 0, vco_f3_rad2hz2 = 0;
  double bias_vco_f2_rad2hz = 0, bias_vco_f3_rad2hz2 = 0;
  double r1_ohm = 0, r3_ohm = 0;
  double temp_c = 27;
};

constexpr double jitter_band_low_hz = 1e4;
constexpr double jitter_band_high_hz = 1e8;

NoiseDensities noise_densities(const Params& params);

// Single-sided output phase density (rad^2/Hz) of one source, closed loop
struct SourceDensity {
  std::string name;
  std::function<double(double)> density;
};

// Every source in the report's order; integrate_noise() integrates exactly these.
std::vector<SourceDensity> output_densities(const NoiseDensities& noise, const LoopGain& gain, double pump_duty);

// Estimate over 10 kHz to 100 MHz. pump_duty is the on-time of the pump sources in a
// locked cycle over the reference period, f0_hz the output frequency.
NoiseReport integrate_noise(const Params& params, const LoopGain& gain, double pump_duty, double f0_hz);
NoiseReport integrate_noise(const NoiseDensities& noise, const LoopGain& gain, double pump_duty, double f0_hz);

// Transfers to the output phase, |.|^2
double reference_to_output(const LoopGain& gain, double f_hz);  // rad^2 per rad^2 at the detector
double pump_to_output(const LoopGain& gain, double f_hz);       // rad^2 per A^2
double vctrl_to_output(const LoopGain& gain, double f_hz);      // rad^2 per V^2 on Vctrl
double oscillator_to_output(const LoopGain& gain, double f_hz); // |1 - H/N|^2

// Integral of a density over [f_low, f_high], Simpson's rule in log f.
double integrate_log(const std::function<double(double)>& density, double f_low, double f_high);

// rms jitter (ps) of a phase variance (rad^2) at f0_hz
double phase_to_jitter_ps(double phase_variance_rad2, double f0_hz);

}  // namespace tilesynth
