// Runs and sweeps behind the tsmodel commands
#include "tilesynth/figures.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <memory>
#include <sstream>
#include <stdexcept>

#include "tilesynth/blocks.hpp"

namespace tilesynth {
namespace {

const unsigned kCtrlEnable = 0x01, kCtrlOutput = 0x02, kCtrlManual = 0x08;

// Reference on, reset pulsed with the reference running, as after power-up
void power_up(Loop& loop, double fref_hz) {
  loop.start_reference(fref_hz);
  loop.set_reset(true);
  loop.run_for(100e-9);
  loop.set_reset(false);
  loop.run_for(100e-9);
}

bool wait_for_lock(Loop& loop, LockWatch& watch, double limit_s) {
  watch.start();
  return loop.run_until([&](const Loop&) { return watch.done(); }, limit_s);
}

// Stop the reference just after its next rising edge at the input
void stop_after_edge(Loop& loop, int edges) {
  for (int k = 0; k < edges; ++k) {
    double last = loop.last_reference_input();
    loop.run_until([last](const Loop& l) { return l.last_reference_input() != last; }, 1e-6);
  }
  loop.stop_reference();
}

}  // namespace

double pump_current(const Params& params, unsigned trim) {
  return 0.5e-6 * (params.list("cp_up_ua").at(trim) + params.list("cp_dn_ua").at(trim));
}

// The pump's mean current times the detector's small-signal gain about the lock point, which
// is what a small phase error moves per unit of error there
double loop_current(const Params& params, unsigned trim) {
  return pump_current(params, trim) * DetectorCurve(params).gain();
}

LoopGain loop_gain(const Params& params, int band, unsigned trim, double fref_hz) {
  Oscillator oscillator(params);
  int ratio = static_cast<int>(params.number("divide_ratio"));
  double vctrl = oscillator.lock_point(band, ratio * fref_hz);
  return {loop_current(params, trim),    oscillator.gain(band, vctrl), params.number("lpf_r1_ohm"),
          params.number("lpf_c1_f"),     params.number("lpf_c2_f"),    params.number("lpf_r3_ohm"),
          params.number("lpf_c3_f"),     ratio,                        fref_hz};
}

// Trim table

TrimTable logic_trim_table(const Params& params) {
  Loop loop(params);
  power_up(loop, 200e6);
  TrimTable table{};
  for (unsigned band = 0; band < 16; band += 2) {
    unsigned byte = loop.read_register(3 + band / 2);
    table[band] = byte & 15;
    table[band + 1] = (byte >> 4) & 15;
  }
  return table;
}

double window_middle(const Params& params) {
  return 0.5 * (params.number("vmon_lo_v") + params.number("vmon_hi_v"));
}

LockRanges search_ranges(const Params& params) {
  LockRanges ranges{};
  for (const LockPoint& point : search_grid(params)) {
    LockRange& range = ranges[point.band];
    range.low = range.empty ? point.vctrl_v : std::min(range.low, point.vctrl_v);
    range.high = range.empty ? point.vctrl_v : std::max(range.high, point.vctrl_v);
    range.empty = false;
  }
  return ranges;
}

std::vector<ClosedLoop> trim_points(const Params& params, const LockRange& range, int band, unsigned trim) {
  std::vector<ClosedLoop> loops;
  if (range.empty) return loops;
  Oscillator oscillator(params);
  double ratio = params.number("divide_ratio");
  int steps = static_cast<int>(std::ceil((range.high - range.low) / kTrimPointStepV));
  for (int k = 0; k <= steps; ++k) {
    double vctrl = range.low + k * (range.high - range.low) / std::max(steps, 1);
    loops.push_back(closed_loop(loop_gain(params, band, trim, oscillator.frequency(band, vctrl) / ratio)));
  }
  return loops;
}

double trim_distance(const std::vector<ClosedLoop>& loops) {
  double worst = 0;
  for (const ClosedLoop& loop : loops) worst = std::max(worst, std::abs(std::log(loop.bandwidth_hz / kBandwidthTarget)));
  return worst;
}

TrimTable choose_trims(const std::vector<Params>& corners, const std::vector<Params>& crossings) {
  if (corners.empty()) throw std::invalid_argument("the trim table needs a parameter file of a sign-off corner");
  std::vector<Params> files = corners;
  files.insert(files.end(), crossings.begin(), crossings.end());
  std::vector<LockRanges> ranges;
  for (const Params& params : files) ranges.push_back(search_ranges(params));
  // Lock points inside 3 to 6 MHz with 5% to spare and their peaking 0.1 dB under 1.5 dB
  const double admissible =
      std::min(std::log(6e6 / kBandwidthTarget), std::log(kBandwidthTarget / 3e6)) - std::log(kTrimBandwidthMargin);
  auto with_margin = [admissible](const std::vector<ClosedLoop>& loops) {
    double peaking = 0;
    for (const ClosedLoop& loop : loops) peaking = std::max(peaking, loop.peaking_db);
    return trim_distance(loops) <= admissible && peaking <= 1.5 - kTrimPeakingMarginDb;
  };
  TrimTable table{};
  for (int band = 0; band < 16; ++band) {
    // A band that no file's search reaches is trimmed for the middle of the first file's window.
    // A crossing counts as held when the band's lock points there keep the corners' margin.
    bool reached = false;
    for (const LockRanges& file : ranges) reached = reached || !file[band].empty;
    std::array<double, 16> corner_distance{}, all_distance{};
    std::array<bool, 16> fits{};
    std::array<int, 16> held{};
    for (unsigned trim = 0; trim < 16; ++trim) {
      std::vector<ClosedLoop> at_corners, at_all;
      for (std::size_t k = 0; k < files.size(); ++k) {
        LockRange range = ranges[k][band];
        if (!reached && k == 0) range = {false, window_middle(files[0]), window_middle(files[0])};
        std::vector<ClosedLoop> more = trim_points(files[k], range, band, trim);
        if (k < corners.size()) at_corners.insert(at_corners.end(), more.begin(), more.end());
        else if (!more.empty() && with_margin(more)) ++held[trim];
        at_all.insert(at_all.end(), more.begin(), more.end());
      }
      corner_distance[trim] = at_corners.empty() ? 0 : trim_distance(at_corners);
      all_distance[trim] = trim_distance(at_all);
      fits[trim] = with_margin(at_corners);
    }
    // The trims one step inside either end come first, so that mismatch has a step to go. Of
    // the admissible ones, the most crossings held, then the least distance over all.
    int by_all = -1, by_corners = 0;
    for (unsigned low : {kTrimInnerLow, 0u}) {
      unsigned high = low == 0 ? 15 : kTrimInnerHigh;
      for (unsigned trim = low; trim <= high; ++trim) {
        if (!fits[trim]) continue;
        if (by_all < 0 || held[trim] > held[by_all] ||
            (held[trim] == held[by_all] && all_distance[trim] < all_distance[by_all]))
          by_all = static_cast<int>(trim);
      }
      if (by_all >= 0) break;
    }
    for (unsigned trim = 1; trim < 16; ++trim)
      if (corner_distance[trim] < corner_distance[by_corners]) by_corners = static_cast<int>(trim);
    table[band] = static_cast<unsigned>(by_all >= 0 ? by_all : by_corners);
  }
  return table;
}

std::string trim_table_text(const std::vector<Params>& corners, const std::vector<Params>& crossings,
                            const std::string& command) {
  TrimTable table = choose_trims(corners, crossings);
  std::string digits;
  for (int band = 15; band >= 0; --band) {
    const char* hex = "0123456789abcdef";
    digits += hex[table[band]];
    if (band % 4 == 0 && band > 0) digits += '_';
  }
  std::ostringstream text;
  text << "// Generated by `" << command << "`\n"
       << "// Each band's trim: of the trims that keep the band's lock points at the corners inside 3 to 6 MHz\n"
       << "// with 5% to spare and 0.1 dB under 1.5 dB of peaking, from trims 1 to 14 where any is, those that\n"
       << "// hold the most crossings with the same margin, and of these the one whose worst lock point at the\n"
       << "// corners and crossings has its bandwidth nearest 4.24 MHz; with none, the one nearest at the\n"
       << "// corners. The loop gain is the pump's current times the detector curve's chord about the lock\n"
       << "// point, where the curve's charge cancels the pump's static offset.\n"
       << "// A lock point is one where the band search and its window check can leave the loop.\n"
       << "// Pump trim of band b in bits [4b+3:4b]\n"
       << "localparam logic [63:0] TRIM_TABLE_RESET = 64'h" << digits << ";\n";
  return text.str();
}

// One lock point into the extremes of a sweep
static void add_point(Bandwidth& result, const ClosedLoop& figures, int band, double fref) {
  ++result.points;
  if (figures.bandwidth_hz < result.min_hz) {
    result.min_hz = figures.bandwidth_hz;
    result.min_band = band;
    result.min_fref_hz = fref;
  }
  if (figures.bandwidth_hz > result.max_hz) {
    result.max_hz = figures.bandwidth_hz;
    result.max_band = band;
    result.max_fref_hz = fref;
  }
  if (result.peaking_band < 0 || figures.peaking_db > result.peaking_db) {
    result.peaking_db = figures.peaking_db;
    result.peaking_band = band;
  }
}

Bandwidth merge(const Bandwidth& a, const Bandwidth& b) {
  Bandwidth both = a;
  both.points = a.points + b.points;
  if (b.min_hz < a.min_hz) {
    both.min_hz = b.min_hz;
    both.min_band = b.min_band;
    both.min_fref_hz = b.min_fref_hz;
  }
  if (b.max_hz > a.max_hz) {
    both.max_hz = b.max_hz;
    both.max_band = b.max_band;
    both.max_fref_hz = b.max_fref_hz;
  }
  if (b.peaking_db > a.peaking_db) {
    both.peaking_db = b.peaking_db;
    both.peaking_band = b.peaking_band;
  }
  return both;
}

// Bandwidth and peaking over every band that locks in range

Bandwidth bandwidth(const Params& params, const TrimTable& trims) {
  Oscillator oscillator(params);
  int ratio = static_cast<int>(params.number("divide_ratio"));
  Bandwidth result;
  result.min_hz = std::numeric_limits<double>::infinity();
  for (int band = 0; band < 16; ++band) {
    // 195 to 205 MHz in 1 MHz steps, plus the references that put the lock point on a window edge
    std::vector<double> references;
    for (int k = 0; k <= 10; ++k) references.push_back(kRefLow + k * 1e6);
    for (double edge : {kWindowLow, kWindowHigh}) {
      double fref = oscillator.frequency(band, edge) / ratio;
      if (fref > kRefLow && fref < kRefHigh) references.push_back(fref);
    }
    for (double fref : references) {
      double vctrl = oscillator.lock_point(band, ratio * fref);
      if (vctrl < kWindowLow - 1e-9 || vctrl > kWindowHigh + 1e-9) continue;
      add_point(result, closed_loop(loop_gain(params, band, trims[band], fref)), band, fref);
    }
  }
  if (result.points == 0) throw std::runtime_error("no band locks anywhere in 5.85 to 6.15 GHz inside 0.35 to 0.80 V");
  return result;
}

// Bandwidth and peaking where calibration leaves the loop: a cold start through the logic at
// each reference from 195 to 205 MHz, with the band and trim that the logic chose. A cold
// start whose band search_lock_points does not hold at its reference (the window check read
// Vctrl before it settled) is counted in outside.
Bandwidth calibrated_bandwidth(const Params& params, int* outside) {
  Bandwidth result;
  result.min_hz = std::numeric_limits<double>::infinity();
  for (int k = 0; k <= kCalibrationSteps; ++k) {
    double fref = kRefLow + k * (kRefHigh - kRefLow) / kCalibrationSteps;
    ColdStart run = cold_start(params, fref);
    if (!run.locked || run.cal_fail)
      throw std::runtime_error("no calibrated lock at " + std::to_string(fref * 1e-6) + " MHz");
    int band = static_cast<int>(run.band);
    bool held = false;
    for (const LockPoint& point : search_lock_points(params, fref)) held = held || point.band == band;
    if (!held && outside) ++*outside;
    add_point(result, closed_loop(loop_gain(params, band, run.trim, fref)), band, fref);
  }
  return result;
}

// Lock points of the band search and its window check

namespace {

// The sequencer's search constants (rtl/sequencer.sv)
const double kTargetCount = 256, kEndMargin = 3;

// The trial's count of divider edges over 128 cycles with Vctrl parked, 256 at the target
double trial_count(const Oscillator& oscillator, int band, double park_v, double target_hz) {
  return kTargetCount * oscillator.frequency(band, park_v) / target_hz;
}

// A true count c reads floor(c), and may read one high or one low: floor(c) - 1 to floor(c) + 1
bool may_read_at_least(double count, double threshold) { return std::floor(count) + 1 >= threshold; }
bool may_read_under(double count, double threshold) { return std::floor(count) - 1 < threshold; }
bool may_read_at_most(double count, double threshold) { return std::floor(count) - 1 <= threshold; }

// Bands the successive approximation can end on from code and bit on, the end-band count included
void search_ends(const Oscillator& oscillator, double park_v, double target_hz, unsigned code, unsigned bit,
                 std::vector<int>& ends) {
  double count = trial_count(oscillator, static_cast<int>(code | bit), park_v, target_hz);
  std::vector<unsigned> codes;
  if (may_read_at_least(count, kTargetCount)) codes.push_back(code | bit);
  if (may_read_under(count, kTargetCount)) codes.push_back(code);
  for (unsigned next : codes) {
    if (bit > 1) {
      search_ends(oscillator, park_v, target_hz, next, bit >> 1, ends);
      continue;
    }
    int band = static_cast<int>(next);
    double end = trial_count(oscillator, band, park_v, target_hz);
    if (band == 0 && !may_read_at_least(end, kTargetCount - kEndMargin)) continue;  // cal_fail
    if (band == 15 && !may_read_at_most(end, kTargetCount + kEndMargin)) continue;  // cal_fail
    if (std::find(ends.begin(), ends.end(), band) == ends.end()) ends.push_back(band);
  }
}

}  // namespace

std::vector<int> search_bands(const Params& params, double fref_hz) {
  Oscillator oscillator(params);
  double target = params.number("divide_ratio") * fref_hz;
  std::vector<int> ends;
  search_ends(oscillator, params.number("lpf_park_v"), target, 0, 8, ends);
  std::sort(ends.begin(), ends.end());
  return ends;
}

std::vector<LockPoint> search_lock_points(const Params& params, double fref_hz) {
  Oscillator oscillator(params);
  int ratio = static_cast<int>(params.number("divide_ratio"));
  double target = ratio * fref_hz;
  double low = params.number("vmon_lo_v"), high = params.number("vmon_hi_v");
  std::vector<LockPoint> points;
  for (int band : search_bands(params, fref_hz)) {
    // Settled Vctrl against the monitor's taps, with one step towards the window's centre
    double vctrl = oscillator.lock_point(band, target);
    if (vctrl > high && band != 0) --band;
    else if (vctrl < low && band != 15) ++band;
    vctrl = oscillator.lock_point(band, target);
    if (vctrl < kWindowLow || vctrl > kWindowHigh) continue;  // no lock: the acquisition time-out
    bool seen = false;
    for (const LockPoint& point : points) seen = seen || point.band == band;
    if (!seen) points.push_back({band, fref_hz, vctrl});
  }
  return points;
}

std::vector<LockPoint> search_grid(const Params& params) {
  std::vector<LockPoint> points;
  int steps = static_cast<int>(std::lround((kRefHigh - kRefLow) / kSearchStepHz));
  for (int k = 0; k <= steps; ++k) {
    std::vector<LockPoint> more = search_lock_points(params, kRefLow + k * kSearchStepHz);
    points.insert(points.end(), more.begin(), more.end());
  }
  return points;
}

Bandwidth search_bandwidth(const Params& params, const TrimTable& trims) {
  Bandwidth result;
  result.min_hz = std::numeric_limits<double>::infinity();
  for (const LockPoint& point : search_grid(params))
    add_point(result, closed_loop(loop_gain(params, point.band, trims[point.band], point.fref_hz)), point.band,
              point.fref_hz);
  if (result.points == 0) throw std::runtime_error("the band search leaves no lock point in 195 to 205 MHz");
  return result;
}

int typical_band(const Params& params) {
  Oscillator oscillator(params);
  double middle = 0.5 * (params.number("vmon_lo_v") + params.number("vmon_hi_v"));
  int best = 0;
  for (int band = 1; band < 16; ++band)
    if (std::abs(oscillator.lock_point(band, 6e9) - middle) < std::abs(oscillator.lock_point(best, 6e9) - middle))
      best = band;
  return best;
}

// Lock criterion

LockWatch::LockWatch(Loop& loop) : loop_(loop) {
  loop_.on_logic_edge([this](const Loop& l) {
    if (!active_) return;
    bool locked = l.pins().lock;
    if (!locked || !was_locked_) since_ = l.time();
    was_locked_ = locked;
  });
  loop_.on_phase_error([this](const Loop& l) {
    if (active_ && std::abs(l.last_phase_error()) >= kLockErrorLimit) since_ = l.time();
  });
}

void LockWatch::start() {
  active_ = true;
  start_ = since_ = loop_.time();
  was_locked_ = loop_.pins().lock;
}

bool LockWatch::done() const {
  return active_ && was_locked_ && loop_.pins().lock && loop_.time() - since_ >= kLockConfirm;
}

double LockWatch::lock_time() const { return since_ - start_; }

// Runs

double start_phase_step(Loop& loop, const Params& params, const Controls& controls, double vctrl_v,
                        double fref_hz, double error_s) {
  loop.hold_controls(controls);
  loop.preset_filter(vctrl_v);

  // The reference starts half a period after the divider's preset, so the divider is
  // already counting when the first reference edge comes.
  double ref_delay = params.number("ref_delay_ps") * 1e-12;
  double lead = std::max(0.0, params.number("div_delay_ps") * 1e-12 - ref_delay - error_s + 0.5 / fref_hz);
  loop.preset_divider_edge(loop.time() + lead + ref_delay + error_s);
  loop.run_for(lead);
  loop.start_reference(fref_hz);
  return loop.time() + ref_delay;
}

namespace {

ColdStart cold_run(Loop& loop, LockWatch& watch, double fref_hz, double limit_s) {
  power_up(loop, fref_hz);
  watch.start();
  loop.write_register(0, kCtrlEnable | kCtrlOutput);
  ColdStart run;
  run.locked = loop.run_until([&](const Loop&) { return watch.done(); }, limit_s);
  run.lock_s = watch.lock_time();
  Pins pins = loop.pins();
  run.band = pins.band;
  run.trim = pins.trim;
  run.cal_fail = pins.cal_fail;
  run.vctrl_v = loop.vctrl();
  run.last_error_s = loop.last_phase_error();
  return run;
}

}  // namespace

ColdStart cold_start(const Params& params, double fref_hz, double limit_s) {
  Loop loop(params);
  LockWatch watch(loop);
  return cold_run(loop, watch, fref_hz, limit_s);
}

ReturnRun reference_return(const Params& params, double fref_hz, double limit_s) {
  Loop loop(params);
  LockWatch watch(loop);
  ReturnRun run;
  run.cold = cold_run(loop, watch, fref_hz, limit_s);
  if (!run.cold.locked) return run;

  stop_after_edge(loop, 1);
  double missing = loop.last_reference_input() + loop.reference_period();
  run.lor_seen = loop.run_until([](const Loop& l) { return l.pins().lor; }, 2e-6);
  if (!run.lor_seen) return run;
  run.lor_periods = (loop.time() - missing) / loop.reference_period();

  loop.run_for(1e-6);
  loop.start_reference(fref_hz);
  run.returned = wait_for_lock(loop, watch, limit_s);
  run.return_s = watch.lock_time();
  return run;
}

Holdover holdover(const Params& params, const TrimTable& trims, int stop_phase, double limit_s) {
  Oscillator oscillator(params);
  int ratio = static_cast<int>(params.number("divide_ratio"));
  Holdover run;

  // Band and reference that put the lock point nearest the top of the window
  double best = std::numeric_limits<double>::infinity();
  for (int band = 0; band < 16; ++band) {
    double fref = std::clamp(oscillator.frequency(band, kWindowHigh) / ratio, kRefLow, kRefHigh);
    double vctrl = oscillator.lock_point(band, ratio * fref);
    if (vctrl < kWindowLow || vctrl > kWindowHigh + 1e-9) continue;
    double distance = kWindowHigh - vctrl;
    bool better = run.band < 0 || distance < best - 1e-6 ||
                  (distance < best + 1e-6 &&
                   oscillator.gain(band, vctrl) > oscillator.gain(run.band, run.lock_point_v));
    if (better) {
      best = std::min(best, distance);
      run.band = band;
      run.fref_hz = fref;
      run.lock_point_v = vctrl;
    }
  }
  if (run.band < 0) throw std::runtime_error("holdover: no band locks in range inside the pump's window");
  run.trim = trims[run.band];

  Loop loop(params);
  LockWatch watch(loop);
  power_up(loop, run.fref_hz);
  loop.write_register(1, run.band);
  loop.write_register(2, run.trim);
  watch.start();
  loop.write_register(0, kCtrlEnable | kCtrlManual);
  run.locked = loop.run_until([&](const Loop&) { return watch.done(); }, limit_s);
  run.locked_band = loop.pins().band;
  run.locked_vctrl_v = loop.vctrl();
  if (!run.locked) return run;

  // In lock each reference edge sits on a divider edge, and the watchdog toggles on every
  // divider edge, so two successive stopping edges cover both watchdog phases.
  stop_after_edge(loop, 1 + stop_phase);
  double locked_hz = ratio * run.fref_hz;
  double missing = loop.last_reference_input() + loop.reference_period();
  run.lor_seen = loop.run_until([](const Loop& l) { return l.pins().lor; }, 2e-6);
  if (!run.lor_seen) return run;
  run.lor_periods = (loop.time() - missing) / loop.reference_period();
  double end = loop.time() + 2e-6;
  while (loop.time() < end) {
    run.departure_pct = std::max(run.departure_pct, 100 * std::abs(loop.frequency() - locked_hz) / locked_hz);
    loop.run_for(1e-9);
  }
  return run;
}

// Drift of the lock point over temperature

std::vector<std::string> drift_entries() {
  std::vector<std::string> names = {"osc_vctrl_v", "vmon_lo_v", "vmon_hi_v"};
  for (int band = 0; band < 16; ++band) names.push_back("osc_band" + std::to_string(band) + "_ghz");
  return names;
}

std::vector<std::string> step_entries(int band) {
  return {"vdd_v", "temp_c", "divide_ratio", "osc_vctrl_v", "osc_band" + std::to_string(band) + "_ghz",
          "cp_up_ua", "cp_dn_ua", "cp_leak_na", "cp_offset_ps", "pfd_reset_ps", "pfd_dead_zone_ps",
          "pfd_error_ps", "pfd_charge_ps", "div_delay_ps", "ref_delay_ps", "lpf_r1_ohm", "lpf_r3_ohm",
          "lpf_c1_f", "lpf_c2_f", "lpf_c3_f", "lpf_park_ohm", "lpf_park_v", "lpf_leak_na"};
}

Drift drift(const Params& cold, const Params& hot) {
  Drift result;
  result.margin_v = std::numeric_limits<double>::infinity();
  const Params* ends[2] = {&cold, &hot};
  for (int way = 0; way < 2; ++way) {
    const Params& first = *ends[way];
    const Params& second = *ends[1 - way];
    Oscillator accepted(first), carried(second);
    double low = first.number("vmon_lo_v"), high = first.number("vmon_hi_v");
    double least = std::numeric_limits<double>::infinity();
    for (int step = 0; step <= 60; ++step) {
      double target = kTargetLow + step * (kTargetHigh - kTargetLow) / 60;
      for (int band = 0; band < 16; ++band) {
        double v = accepted.lock_point(band, target);
        if (v < low || v > high) continue;
        double moved = carried.lock_point(band, target);
        double distance = std::min(moved - kWindowLow, kWindowHigh - moved);
        ++result.pairs;
        if (distance < least) least = distance;
        if (distance < result.margin_v) {
          result.margin_v = distance;
          result.worst_band = band;
          result.worst_target_hz = target;
        }
      }
    }
    (way == 0 ? result.cold_to_hot_v : result.hot_to_cold_v) = least;
  }
  if (result.pairs == 0 || !std::isfinite(result.cold_to_hot_v) || !std::isfinite(result.hot_to_cold_v))
    throw std::runtime_error("drift: no band has a lock point inside the monitor's window at one of the temperatures");
  return result;
}

}  // namespace tilesynth
