// Linear model of the loop: third-order passive filter, continuous-time detector
#pragma once

#include <complex>

namespace tilesynth {

struct LoopGain {
  double icp_a;
  double kvco_hz_per_v;
  double r1_ohm, c1_f, c2_f, r3_ohm, c3_f;
  int divide_ratio;
  double fref_hz;
};

// Throws std::invalid_argument naming the first entry that is not usable.
void check_loop_gain(const LoopGain& gain);

// Pump current to Vctrl, with C3 loading the pump node through R3 (ohm).
std::complex<double> filter_transimpedance(const LoopGain& gain, double f_hz);

// Series noise voltage of R1 or of R3 to Vctrl, pump open (V/V).
std::complex<double> r1_to_vctrl(const LoopGain& gain, double f_hz);
std::complex<double> r3_to_vctrl(const LoopGain& gain, double f_hz);

// Phase in, phase out, at f: (Icp / 2 pi) Z(s) (2 pi Kvco / s) / N.
std::complex<double> open_loop_gain(const LoopGain& gain, double f_hz);

// Output phase over reference phase, N G / (1 + G).
std::complex<double> closed_loop_gain(const LoopGain& gain, double f_hz);

struct ClosedLoop {
  double bandwidth_hz;
  double peaking_db;
};

// -3 dB frequency of |H/N| and its peaking above the low-frequency gain.
ClosedLoop closed_loop(const LoopGain& gain);

// Frequency where |G| falls through 1, and the phase margin there.
double crossover_hz(const LoopGain& gain);
double phase_margin_deg(const LoopGain& gain);

}  // namespace tilesynth
