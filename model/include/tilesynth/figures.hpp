// Figures of the loop model: the runs and sweeps behind the tsmodel commands
#pragma once

#include <array>
#include <string>
#include <vector>

#include "tilesynth/linear.hpp"
#include "tilesynth/model.hpp"

namespace tilesynth {

constexpr double kLockErrorLimit = 50e-12;   // s, 1% of the reference period
constexpr double kLockConfirm = 2e-6;        // s
constexpr double kWindowLow = 0.35, kWindowHigh = 0.80;  // pump's output window, V
constexpr double kTargetLow = 5.85e9, kTargetHigh = 6.15e9;
constexpr double kRefLow = 195e6, kRefHigh = 205e6;
constexpr double kBandwidthTarget = 4.24e6;   // Hz, geometric middle of 3 to 6 MHz
constexpr int kCalibrationSteps = 40;         // cold starts from 195 to 205 MHz, less one
constexpr double kTrimPointStepV = 5e-3;      // V, Vctrl step of each band's lock points in the trim choice
constexpr double kTrimBandwidthMargin = 1.05; // the trim choice keeps the corners 5% inside 3 to 6 MHz
constexpr double kTrimPeakingMarginDb = 0.1;  // and 0.1 dB under 1.5 dB of peaking
constexpr double kSearchStepHz = 10e3;        // reference step of the search's lock points: 1 mV of Vctrl
constexpr unsigned kTrimInnerLow = 1, kTrimInnerHigh = 14;  // trims the table keeps to where it can

using TrimTable = std::array<unsigned, 16>;

// Pump current of a trim, mean of UP and DN (A)
double pump_current(const Params& params, unsigned trim);

// That current times the detector curve's small-signal gain about the lock point: the linear loop's Icp (A)
double loop_current(const Params& params, unsigned trim);

LoopGain loop_gain(const Params& params, int band, unsigned trim, double fref_hz);

// TRIMTAB as the logic holds it after reset, read through the Verilated logic
TrimTable logic_trim_table(const Params& params);

struct Bandwidth {
  double min_hz = 0, max_hz = 0, peaking_db = 0;
  int min_band = -1, max_band = -1, peaking_band = -1;
  double min_fref_hz = 0, max_fref_hz = 0;
  int points = 0;
};
Bandwidth bandwidth(const Params& params, const TrimTable& trims);
// The extremes of two sets of lock points together
Bandwidth merge(const Bandwidth& a, const Bandwidth& b);
// The 41 cold starts through the logic; outside, if given, counts those that end off the
// search's lock points at their reference
Bandwidth calibrated_bandwidth(const Params& params, int* outside = nullptr);

// A lock point that the band search and its window check can leave: the band and Vctrl
struct LockPoint {
  int band;
  double fref_hz, vctrl_v;
};
// Bands the successive approximation can end on at one reference, with Vctrl parked and each
// trial count free to read one high or one low (a true count c reads floor(c) - 1 to
// floor(c) + 1), an end band that fails its second count left out
std::vector<int> search_bands(const Params& params, double fref_hz);
// The lock point of each such band, or of the band the window check steps to once towards
// the window's centre; a band whose lock point leaves 0.35 to 0.80 V is left out
std::vector<LockPoint> search_lock_points(const Params& params, double fref_hz);
// Those points at every reference from 195 to 205 MHz in 10 kHz steps
std::vector<LockPoint> search_grid(const Params& params);
// Bandwidth and peaking over them
Bandwidth search_bandwidth(const Params& params, const TrimTable& trims);

// Lowest and highest Vctrl of a band's search lock points over 195 to 205 MHz
struct LockRange {
  bool empty = true;
  double low = 0, high = 0;
};
using LockRanges = std::array<LockRange, 16>;
LockRanges search_ranges(const Params& params);

// A band's closed loop at a trim over a range of Vctrl, in steps of at most 5 mV
std::vector<ClosedLoop> trim_points(const Params& params, const LockRange& range, int band, unsigned trim);
// The largest |ln(bandwidth / 4.24 MHz)| of those loops
double trim_distance(const std::vector<ClosedLoop>& loops);

// For each band, from the parameter files of the sign-off corners and of the crossings of the
// ranges: of the trims whose corner lock points keep their bandwidth inside 3 to 6 MHz with
// 5% to spare (trim_distance at most ln(4.24 MHz / 3 MHz) - ln(1.05)) and their peaking
// 0.1 dB under 1.5 dB, taken from trims 1 to 14 where any is and from 0 to 15 otherwise,
// those that hold the most crossings' lock points of the band with the same margin, and of
// these the one of least trim_distance over the corners and crossings together; with none,
// the one of least trim_distance over the corners. A band that no file's search reaches takes
// the middle of the first file's monitor window.
TrimTable choose_trims(const std::vector<Params>& corners, const std::vector<Params>& crossings);
// The text of rtl/trim_table.svh, with the command that made it
std::string trim_table_text(const std::vector<Params>& corners, const std::vector<Params>& crossings,
                            const std::string& command);

// Band whose 6 GHz point sits nearest the middle of the monitor's window
int typical_band(const Params& params);

// Watches LOCK and the phase error from a start time on
class LockWatch {
 public:
  explicit LockWatch(Loop& loop);
  void start();
  bool done() const;                // LOCK high, error under 50 ps, confirmed 2 us
  double lock_time() const;         // from start, s
 private:
  Loop& loop_;
  double start_ = 0, since_ = 0;
  bool active_ = false, was_locked_ = false;
};

struct ColdStart {
  bool locked = false, cal_fail = false;
  double lock_s = 0;
  unsigned band = 0, trim = 0;
  double vctrl_v = 0, last_error_s = 0;
};

struct ReturnRun {
  ColdStart cold;
  bool lor_seen = false, returned = false;
  double lor_periods = 0, return_s = 0;
};

struct Holdover {
  bool locked = false, lor_seen = false;
  int band = -1;
  unsigned trim = 0;
  double fref_hz = 0, lock_point_v = 0, departure_pct = 0, lor_periods = 0;
  unsigned locked_band = 0;
  double locked_vctrl_v = 0;
};

// Phase step as the transistor settling run starts it: codes held, filter at rest at vctrl,
// detector live, and the divider edge error_s late on the first reference edge. Returns
// the time of that first ref_clk edge.
double start_phase_step(Loop& loop, const Params& params, const Controls& controls, double vctrl_v,
                        double fref_hz, double error_s);

ColdStart cold_start(const Params& params, double fref_hz, double limit_s = 40e-6);
ReturnRun reference_return(const Params& params, double fref_hz, double limit_s = 40e-6);
Holdover holdover(const Params& params, const TrimTable& trims, int stop_phase, double limit_s = 40e-6);

struct Drift {
  double margin_v = 0;
  double cold_to_hot_v = 0, hot_to_cold_v = 0;
  int worst_band = -1;
  double worst_target_hz = 0;
  int pairs = 0;
};
Drift drift(const Params& cold, const Params& hot);
std::vector<std::string> drift_entries();

// Entries of a phase step in one band with the logic held: the band's curve, the pump,
// detector, dividers and filter; no other band, no noise, and none of the entries that only
// the logic's inputs and timing use (lock sampler, guard, monitor, bias start-up, gate).
std::vector<std::string> step_entries(int band);

}  // namespace tilesynth
