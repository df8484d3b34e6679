// Self-checking bench of the start-up and calibration logic, closed around the loop model
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <exception>
#include <functional>
#include <memory>
#include <string>
#include <vector>

#include "tilesynth/model.hpp"

namespace {

using tilesynth::Loop;
using tilesynth::Params;
using tilesynth::Pins;

// Registers
constexpr unsigned kCtrl = 0, kBand = 1, kTrim = 2, kTable = 3, kStatus = 11, kFault = 12;
constexpr unsigned kEnable = 1, kOutput = 2, kHalf = 4, kManual = 8, kRecalibrate = 16;

// Sequencer states in STATUS bits 7:4
enum State : unsigned { kIdle = 0, kBias = 1, kTrial = 2, kCount = 3, kTrim_ = 4, kRelease = 5,
                        kSettle = 6, kStep = 7, kTrack = 8, kFail = 9 };

constexpr double kUs = 1e-6;
constexpr double kColdLimit = 12 * kUs;
constexpr double kErrorLimit = 50e-12;

// Bounds on the divider domain, in logic cycles: from the last divider edge to
// cal_fail, from out_en low to en low without an acknowledge, and from en high
// to cal_fail with lor held
constexpr double kStopCycles = 22, kGateCycles = 33, kLorCycles = 128;

std::string format(const char* pattern, double a = 0, double b = 0, double c = 0) {
  char text[256];
  std::snprintf(text, sizeof text, pattern, a, b, c);
  return text;
}

// Block figures that the expectations need
struct Figures {
  std::vector<double> vctrl;
  std::vector<std::vector<double>> band_ghz;
  double park_v, vmon_lo, vmon_hi, ratio, hit_s;

  explicit Figures(const Params& params)
      : vctrl(params.list("osc_vctrl_v")),
        park_v(params.number("lpf_park_v")),
        vmon_lo(params.number("vmon_lo_v")),
        vmon_hi(params.number("vmon_hi_v")),
        ratio(params.number("divide_ratio")),
        hit_s(std::min(params.number("pfd_hit_lead_ps"), params.number("pfd_hit_lag_ps")) * 1e-12) {
    for (int band = 0; band < 16; ++band)
      band_ghz.push_back(params.list("osc_band" + std::to_string(band) + "_ghz"));
  }

  // Straight lines between the bench points, a rough copy of the model's curve
  double frequency(unsigned band, double v) const {
    const std::vector<double>& f = band_ghz[band];
    std::size_t i = 1;
    while (i + 1 < vctrl.size() && v > vctrl[i]) ++i;
    double t = (v - vctrl[i - 1]) / (vctrl[i] - vctrl[i - 1]);
    return 1e9 * (f[i - 1] + t * (f[i] - f[i - 1]));
  }

  double lock_point(unsigned band, double f_hz) const {
    double low = -0.5, high = 2.0;
    for (int step = 0; step < 60; ++step) {
      double mid = 0.5 * (low + high);
      (frequency(band, mid) < f_hz ? low : high) = mid;
    }
    return 0.5 * (low + high);
  }

  // Divider edges in the search's count of 128 logic cycles, with Vctrl parked
  double count(unsigned band, double scale, double fref) const {
    return 256 * scale * frequency(band, park_v) / (ratio * fref);
  }
};

// One case: its name and what went wrong
struct Case {
  std::string name;
  std::vector<std::string> problems;

  void check(bool ok, const std::string& what) {
    if (!ok) problems.push_back(what);
  }
};

// Watches the pins after every evaluation of the logic. It holds the
// contracts that the circuits rely on and keeps the sequencer's states.
class Recorder {
 public:
  struct Change {
    double time;
    unsigned from, to, band;
    double vctrl;
  };

  explicit Recorder(Loop& loop) : loop_(loop) {
    loop.on_logic_edge([this](const Loop& l) { observe(l); });
  }

  void observe(const Loop& loop) {
    Pins p = loop.pins();
    double t = loop.time();
    if (!seen_) {
      last_ = p;
      seen_ = true;
    }
    bool closed = p.gate_closed && !p.out_en;

    // Contracts
    if (p.band != last_.band && !(p.hiz && p.park && closed))
      violation(format("band moved at %.3f us without pump tri-stated, Vctrl parked and output gated", t / kUs));
    if (p.trim != last_.trim && !closed)
      violation(format("trim moved at %.3f us with the gate open", t / kUs));
    // A stopped divider gives no acknowledge, and en may then fall on its own to kill the output
    if (p.en != last_.en && !closed && !(stopped_ && !p.en))
      violation(format("en moved at %.3f us with the gate open", t / kUs));
    if (p.out_half != last_.out_half && !closed)
      violation(format("out_half moved at %.3f us while the gate was open", t / kUs));
    if (p.lor && !p.hiz) violation(format("lor high with the pump enabled at %.3f us", t / kUs));
    if (p.lock && p.lor) violation(format("LOCK high with lor at %.3f us", t / kUs));
    if (p.cal_fail && p.out_en) violation(format("output enabled with cal_fail at %.3f us", t / kUs));

    // Edges of interest
    if (p.lor && !last_.lor) lor_rise_ = std::min(lor_rise_, t);
    if (!p.lor && last_.lor) lor_falls_.push_back(t);
    if (p.out_half != last_.out_half) half_changes_.push_back(t);
    if (p.out_en && !last_.out_en) gate_opens_.push_back(t);
    if (p.gate_closed && !last_.gate_closed) gate_closes_.push_back(t);
    if (p.band != last_.band || p.trim != last_.trim || p.en != last_.en) code_changes_.push_back(t);
    if (p.band != last_.band || p.trim != last_.trim) setting_changes_.push_back(t);
    if (!p.en && last_.en) en_falls_.push_back(t);
    if (!p.out_en && last_.out_en) gate_shuts_.push_back(t);
    if (p.en && !last_.en) en_rises_.push_back(t);
    if (p.lock != last_.lock) (p.lock ? lock_rises_ : lock_falls_).push_back(t);

    // STATUS is read while the address rests on it
    if (status_address_) {
      unsigned state = p.reg_rdata >> 4;
      if (state != state_) {
        changes_.push_back({t, state_, state, p.band, loop.vctrl()});
        state_ = state;
      }
    }
    last_ = p;
  }

  // Registers through the loop, leaving the address on STATUS
  void write(unsigned address, unsigned data) {
    status_address_ = false;
    loop_.write_register(address, data);
    rest_on_status();
  }

  unsigned read(unsigned address) {
    status_address_ = false;
    unsigned value = loop_.read_register(address);
    rest_on_status();
    return value;
  }

  // A change made during a write is recorded late, when the address is back
  void rest_on_status() {
    unsigned state = loop_.read_register(kStatus) >> 4;
    if (status_address_ || state != state_) {
      if (state != state_) changes_.push_back({loop_.time(), state_, state, loop_.pins().band, loop_.vctrl()});
    }
    state_ = state;
    status_address_ = true;
  }

  void violation(const std::string& what) {
    if (violations_.size() < 4) violations_.push_back(what);
    ++violation_count_;
  }

  void report(Case& c) const {
    for (const std::string& v : violations_) c.problems.push_back(v);
    if (violation_count_ > violations_.size())
      c.problems.push_back(std::to_string(violation_count_ - violations_.size()) + " more contract breaches");
  }

  void clear_edges() {
    lor_rise_ = INFINITY;
    half_changes_.clear();
    gate_opens_.clear();
    gate_closes_.clear();
    code_changes_.clear();
    lock_rises_.clear();
    lock_falls_.clear();
    setting_changes_.clear();
    en_falls_.clear();
    gate_shuts_.clear();
    en_rises_.clear();
    lor_falls_.clear();
    changes_.clear();
  }

  unsigned state() const { return state_; }
  double lor_rise() const { return lor_rise_; }
  const std::vector<double>& half_changes() const { return half_changes_; }
  const std::vector<double>& gate_opens() const { return gate_opens_; }
  const std::vector<double>& gate_closes() const { return gate_closes_; }
  const std::vector<double>& code_changes() const { return code_changes_; }
  const std::vector<double>& lock_falls() const { return lock_falls_; }
  const std::vector<double>& setting_changes() const { return setting_changes_; }
  const std::vector<double>& en_falls() const { return en_falls_; }
  const std::vector<double>& gate_shuts() const { return gate_shuts_; }
  const std::vector<double>& en_rises() const { return en_rises_; }
  const std::vector<double>& lor_falls() const { return lor_falls_; }
  void divider_stopped() { stopped_ = true; }
  const std::vector<Change>& changes() const { return changes_; }

 private:
  Loop& loop_;
  Pins last_{};
  bool seen_ = false;
  bool status_address_ = false;
  bool stopped_ = false;
  unsigned state_ = 0;
  std::vector<std::string> violations_;
  std::size_t violation_count_ = 0;
  double lor_rise_ = INFINITY;
  std::vector<double> half_changes_, gate_opens_, gate_closes_, code_changes_, lock_rises_, lock_falls_;
  std::vector<double> setting_changes_, en_falls_, gate_shuts_, en_rises_, lor_falls_;
  std::vector<Change> changes_;
};

// A loop with its recorder
struct Rig {
  Loop loop;
  Recorder recorder;
  Case& owner;
  double fref = 200e6;

  // A power-on reset pulse first, as the pin would give
  Rig(const Params& params, Case& c) : loop(params), recorder(loop), owner(c) {
    loop.set_reset(true);
    loop.set_reset(false);
    recorder.rest_on_status();
  }
  ~Rig() { recorder.report(owner); }
  Rig(const Rig&) = delete;
  Rig& operator=(const Rig&) = delete;

  Pins pins() const { return loop.pins(); }
  double logic_cycle() const { return 2 / fref; }

  void start(double frequency) {
    fref = frequency;
    loop.start_reference(frequency);
    loop.run_for(0.2 * kUs);
  }

  // Enable and wait for LOCK; the time from the write, or a negative number
  double cold_start(unsigned ctrl, double limit = kColdLimit) {
    double begin = loop.time();
    recorder.write(kCtrl, ctrl);
    if (!loop.run_until([](const Loop& l) { return l.pins().lock; }, limit - (loop.time() - begin)))
      return -1;
    return loop.time() - begin;
  }

  bool wait_state(unsigned state, double limit) {
    return loop.run_until([&](const Loop&) { return recorder.state() == state; }, limit);
  }

  // LOCK stays high and the phase error settles under 50 ps
  void hold_lock(Case& c, double seconds, const std::string& when) {
    bool dropped = false;
    double worst = 0;
    double end = loop.time() + seconds;
    while (loop.time() < end) {
      loop.run_for(20e-9);
      if (!loop.pins().lock) dropped = true;
      if (end - loop.time() < 0.5 * kUs) worst = std::max(worst, std::abs(loop.last_phase_error()));
    }
    c.check(!dropped, "LOCK dropped " + when);
    c.check(worst < kErrorLimit, format("phase error %.1f ps after lock, over 50 ps", worst * 1e12) + " " + when);
  }

  void stop_divider() {
    loop.stop_divider();
    recorder.divider_stopped();
  }

  // Drop the reference pulse after the next rising edge: the reference
  // stays low for 1.5 periods, then runs on in phase
  void skip_pulse() {
    std::uint64_t edges = loop.reference_edges();
    loop.run_until([&](const Loop& l) { return l.reference_edges() > edges; }, 1 * kUs);
    double period = 1 / fref;
    double last = loop.last_reference_input();
    loop.run_for(last + 0.75 * period - loop.time());
    loop.stop_reference();
    loop.run_for(last + 2 * period - loop.time());
    loop.start_reference(fref);
  }
};

// Band search and window check, from the sequencer's states after a cold start
void check_calibration(Case& c, const Figures& figures, const Recorder& recorder, double scale, double fref,
                       unsigned final_band, double final_vctrl) {
  const auto& changes = recorder.changes();
  auto release = std::find_if(changes.begin(), changes.end(), [](const Recorder::Change& x) {
    return x.to == kRelease;
  });
  if (release == changes.end()) {
    c.check(false, "the search never released the loop");
    return;
  }
  unsigned found = release->band;

  // The slowest band that counts at least 256 with Vctrl parked, one count either way
  double count = figures.count(found, scale, fref);
  bool end_band = found == 0 || found == 15;
  c.check(count >= (found == 0 ? 253 : 256) - 1.5,
          format("search kept band %.0f, which counts %.1f with Vctrl parked", found, count));
  if (found < 15) {
    double slower = figures.count(found + 1, scale, fref);
    c.check(slower < 256 + 1.5, format("search passed band %.0f, which counts %.1f", found + 1, slower));
  }
  if (found == 15) c.check(count <= 259 + 1.5, format("search kept band 15 at a count of %.1f", count));

  // One window check, and one step towards the centre when Vctrl was outside
  int checks = 0, steps = 0;
  for (const auto& x : changes) {
    if (x.from == kSettle) {
      ++checks;
      bool high = x.vctrl > figures.vmon_hi + 0.01, low = x.vctrl < figures.vmon_lo - 0.01;
      bool inside = x.vctrl > figures.vmon_lo + 0.01 && x.vctrl < figures.vmon_hi - 0.01;
      if (x.to == kStep) {
        c.check(!inside, format("band stepped with Vctrl %.3f V inside the window", x.vctrl));
      } else {
        c.check(!(high && x.band != 0) && !(low && x.band != 15),
                format("no band step with Vctrl %.3f V in band %.0f", x.vctrl, x.band));
      }
    }
    if (x.to == kStep) ++steps;
  }
  c.check(checks == 1, format("%.0f window checks", checks));
  c.check(steps <= 1, format("%.0f band steps", steps));
  if (steps == 1) {
    auto step = std::find_if(changes.begin(), changes.end(), [](const Recorder::Change& x) {
      return x.to == kStep;
    });
    unsigned expected = step->vctrl > figures.vmon_hi ? step->band - 1 : step->band + 1;
    c.check(final_band == expected, format("stepped from band %.0f to %.0f", step->band, final_band));
  }
  if (!end_band || steps == 1)
    c.check(final_vctrl > figures.vmon_lo - 0.02 && final_vctrl < figures.vmon_hi + 0.02,
            format("locked Vctrl %.3f V outside the window", final_vctrl));
}

// Cold start to lock with the output on, then lock held
double cold_lock(Case& c, Rig& rig, const Figures& figures, double fref, double scale = 1) {
  rig.loop.scale_oscillator(scale);
  rig.start(fref);
  double t = rig.cold_start(kEnable | kOutput);
  c.check(t > 0, format("no LOCK within 12 us of enable at %.1f MHz", fref / 1e6));
  if (t <= 0) return t;
  rig.hold_lock(c, 2 * kUs, "in the 2 us after lock");
  Pins p = rig.pins();
  c.check(p.out_en && !p.out_half, "output not enabled at full rate in lock");
  c.check(!p.cal_fail, "cal_fail in lock");
  check_calibration(c, figures, rig.recorder, scale, fref, p.band, rig.loop.vctrl());
  return t;
}

// Cases

void cold_start(Case& c, const Params& params, const Figures& figures, double fref) {
  Rig rig(params, c);
  double t = cold_lock(c, rig, figures, fref);
  if (t > 0) std::printf("%s_lock_us = %.3f\n", c.name.c_str(), t / kUs);

  // The wait for lor after en, against its bound
  const auto& rises = rig.recorder.en_rises();
  const auto& falls = rig.recorder.lor_falls();
  if (rises.empty() || falls.empty() || falls.front() < rises.front()) {
    c.check(false, "lor did not fall after en rose");
    return;
  }
  double cycles = (falls.front() - rises.front()) / rig.logic_cycle();
  c.check(cycles < kLorCycles / 2, format("lor fell %.1f cycles after en, over half its bound", cycles));
  std::printf("%s_lor_cycles = %.2f\n", c.name.c_str(), cycles);
}

// The oscillator scaled so that the end band counts `count` with Vctrl parked
void end_band(Case& c, const Params& params, const Figures& figures, unsigned band, double count) {
  double fref = 200e6;
  double scale = count / figures.count(band, 1, fref);
  Rig rig(params, c);
  double t = cold_lock(c, rig, figures, fref, scale);
  c.check(rig.pins().band == band, format("locked in band %.0f, not %.0f", rig.pins().band, band));
  if (t > 0) std::printf("%s_lock_us = %.3f\n", c.name.c_str(), t / kUs);
}

// An oscillator too slow in every band: the search fails and cal_fail holds the gate
void cannot_reach(Case& c, const Params& params, const Figures& figures) {
  double fref = 200e6;
  double scale = 250 / figures.count(0, 1, fref);
  Rig rig(params, c);
  rig.loop.scale_oscillator(scale);
  rig.start(fref);
  rig.recorder.write(kCtrl, kEnable | kOutput);
  bool failed = rig.loop.run_until([](const Loop& l) { return l.pins().cal_fail; }, kColdLimit);
  c.check(failed, "no cal_fail for an oscillator that cannot reach the target");
  rig.loop.run_for(5 * kUs);
  Pins p = rig.pins();
  c.check(p.cal_fail && !p.out_en && !p.lock, "cal_fail not held with the output gated");
  c.check(p.hiz && p.park, "loop not left open after the failed search");
  c.check(rig.recorder.gate_opens().empty(), "the gate opened during a failed calibration");
  c.check((rig.recorder.read(kStatus) & 4) != 0, "STATUS does not show the failed calibration");
}

// Divider jitter well past the lock hit's threshold, so the loop never locks
// and two acquisition time-outs set cal_fail
void never_locks(Case& c, const Params& params) {
  Rig rig(params, c);
  rig.loop.jitter_divider(0.5e-9);
  rig.start(200e6);
  rig.recorder.write(kCtrl, kEnable | kOutput);
  bool failed = rig.loop.run_until([](const Loop& l) { return l.pins().cal_fail; }, 30 * kUs);
  c.check(failed, "no cal_fail after two acquisition time-outs");
  int searches = 0;
  for (const auto& x : rig.recorder.changes())
    if (x.to == kTrial && x.from == kBias) ++searches;
  c.check(searches == 2, format("%.0f searches before cal_fail, not 2", searches));
  c.check(!rig.recorder.changes().empty() && rig.recorder.changes().back().from == kTrack,
          "cal_fail not set by a time-out");
  rig.loop.run_for(2 * kUs);
  c.check(rig.recorder.gate_opens().empty() && !rig.pins().out_en, "the gate opened without lock");
}

// One missing reference pulse, on either parity of the watchdog clock
void missing_edge(Case& c, const Params& params, const Figures& figures) {
  for (int parity = 0; parity < 2; ++parity) {
    Rig rig(params, c);
    if (cold_lock(c, rig, figures, 200e6) <= 0) return;
    rig.loop.run_for(parity * 5e-9);
    rig.recorder.clear_edges();
    rig.skip_pulse();
    rig.loop.run_for(2 * kUs);
    c.check(rig.recorder.lor_rise() == INFINITY,
            format("lor raised by one missing reference edge (parity %.0f)", parity));
    bool relocked = rig.loop.run_until([](const Loop& l) { return l.pins().lock; }, kColdLimit);
    c.check(relocked && !rig.pins().cal_fail, "no LOCK after one missing reference edge");
  }
}

// The reference stops while locked, after a rising edge of either parity
// against the watchdog clock and at five points of the period
void reference_stop(Case& c, const Params& params, const Figures& figures) {
  const double offsets[5] = {0.05, 0.3, 0.45, 0.55, 0.8};
  double worst = 0;
  for (int variant = 0; variant < 10; ++variant) {
    Rig rig(params, c);
    if (cold_lock(c, rig, figures, 200e6) <= 0) return;
    double period = 1 / rig.fref;
    double locked = rig.loop.frequency();

    std::uint64_t edges = rig.loop.reference_edges() + variant % 2;
    rig.loop.run_until([&](const Loop& l) { return l.reference_edges() > edges; }, 1 * kUs);
    rig.loop.run_for(offsets[variant / 2] * period);
    double first_missing = rig.loop.last_reference_input() + period;
    rig.recorder.clear_edges();
    rig.loop.stop_reference();

    rig.loop.run_until([](const Loop& l) { return l.pins().lor; }, 1 * kUs);
    double periods = (rig.recorder.lor_rise() - first_missing) / period;
    worst = std::max(worst, periods);
    c.check(periods <= 4, format("lor %.2f reference periods after the first missing edge (variant %.0f)",
                                 periods, variant));
    Pins p = rig.pins();
    c.check(p.lor && p.hiz && !p.lock, "pump not tri-stated or LOCK high after lor");

    // Frequency held on the filter's charge
    double far = 0;
    double end = rig.loop.time() + 2 * kUs;
    while (rig.loop.time() < end) {
      rig.loop.run_for(10e-9);
      far = std::max(far, std::abs(rig.loop.frequency() / locked - 1));
      if (!rig.pins().lor || !rig.pins().hiz) far = 1;
    }
    c.check(far < 0.02, format("frequency moved %.2f%% in 2 us after lor (variant %.0f)", 100 * far, variant));
  }
  std::printf("lor_periods_worst = %.2f\n", worst);
}

// The reference returns after a stop: lor falls and a full cold start locks
void reference_return(Case& c, const Params& params, const Figures& figures) {
  Rig rig(params, c);
  if (cold_lock(c, rig, figures, 200e6) <= 0) return;
  rig.loop.stop_reference();
  rig.loop.run_for(3 * kUs);
  c.check(rig.pins().lor, "lor not raised by a stopped reference");

  rig.recorder.clear_edges();
  double back = rig.loop.time();
  rig.loop.start_reference(205e6);
  rig.fref = 205e6;
  bool relocked = rig.loop.run_until([](const Loop& l) { return l.pins().lock; }, kColdLimit);
  c.check(relocked, "no LOCK within 12 us of the reference's return");
  if (!relocked) return;
  std::printf("reference_return_us = %.3f\n", (rig.loop.time() - back) / kUs);
  int searches = 0;
  for (const auto& x : rig.recorder.changes())
    if (x.to == kTrial && x.from == kBias) ++searches;
  c.check(searches == 1, "the return did not run one full search");
  rig.hold_lock(c, 2 * kUs, "after the return");
  check_calibration(c, figures, rig.recorder, 1, 205e6, rig.pins().band, rig.loop.vctrl());
  c.check(rig.pins().out_en, "output not enabled again after the return");
}

// Before any reference: lor asserted from reset, nothing enabled
void no_reference(Case& c, const Params& params, const Figures& figures) {
  Rig rig(params, c);
  rig.loop.run_for(2 * kUs);
  Pins p = rig.pins();
  c.check(p.lor && !p.lock && !p.out_en && p.hiz && p.park && !p.en, "wrong pins with no reference at power-up");
  cold_lock(c, rig, figures, 200e6);
}

// Reset checks common to both cases: at once, then after the acknowledge
void check_reset(Case& c, Rig& rig, const Pins& before) {
  rig.recorder.clear_edges();
  double asserted = rig.loop.time();
  rig.loop.set_reset(true);
  Pins p = rig.pins();
  c.check(!p.out_en && p.park && p.hiz && p.pfd_clr, "reset did not gate, park and tri-state at once");
  c.check(p.band == before.band && p.trim == before.trim && p.en == before.en, "codes moved with the reset edge");

  rig.loop.run_for(1 * kUs);
  p = rig.pins();
  c.check(p.band == 0 && p.trim == 0 && !p.en && !p.out_half, "band, trim, en or out_half not at reset values");
  double closed = INFINITY;
  for (double t : rig.recorder.gate_closes()) closed = std::min(closed, t);
  if (before.gate_closed) closed = asserted;
  for (double t : rig.recorder.code_changes())
    c.check(t >= closed + 2 * rig.logic_cycle() - 1e-12,
            format("a code moved %.1f ns after the gate closed", (t - closed) * 1e9));
}

void reset_search(Case& c, const Params& params) {
  Rig rig(params, c);
  rig.start(200e6);
  rig.recorder.write(kCtrl, kEnable | kOutput);
  c.check(rig.wait_state(kCount, 2 * kUs), "search not reached");
  rig.loop.run_for(0.3 * kUs);
  check_reset(c, rig, rig.pins());
  rig.loop.set_reset(false);
  rig.loop.run_for(0.5 * kUs);
  c.check(rig.recorder.read(kCtrl) == 0 && rig.recorder.state() == kIdle, "CTRL or the sequencer not reset");
  rig.recorder.clear_edges();
  double t = rig.cold_start(kEnable | kOutput);
  c.check(t > 0, "no LOCK after a reset during the search");
}

void reset_locked(Case& c, const Params& params, const Figures& figures) {
  Rig rig(params, c);
  if (cold_lock(c, rig, figures, 200e6) <= 0) return;
  check_reset(c, rig, rig.pins());
  rig.loop.set_reset(false);
  rig.loop.run_for(0.5 * kUs);
  rig.recorder.clear_edges();
  c.check(rig.cold_start(kEnable | kOutput) > 0, "no LOCK after a reset while locked");
}

// With the reference stopped there is no logic clock, so the codes hold
void reset_no_clock(Case& c, const Params& params, const Figures& figures) {
  Rig rig(params, c);
  if (cold_lock(c, rig, figures, 200e6) <= 0) return;
  Pins before = rig.pins();
  rig.loop.stop_reference();
  rig.loop.run_for(0.2 * kUs);
  rig.loop.set_reset(true);
  Pins p = rig.pins();
  c.check(!p.out_en && p.park && p.hiz, "reset did not gate, park and tri-state without a clock");
  rig.loop.run_for(2 * kUs);
  p = rig.pins();
  c.check(p.band == before.band && p.trim == before.trim && p.en == before.en,
          "codes moved without a logic clock");
  rig.loop.start_reference(200e6);
  rig.loop.run_for(1 * kUs);
  p = rig.pins();
  c.check(p.band == 0 && p.trim == 0 && !p.en, "codes not reset once the clock returned");
  rig.loop.set_reset(false);
  rig.loop.run_for(0.5 * kUs);
  rig.recorder.clear_edges();
  c.check(rig.cold_start(kEnable | kOutput) > 0, "no LOCK after a reset without a clock");
}

// Registers written while the search runs
void register_writes(Case& c, const Params& params, const Figures& figures) {
  Rig rig(params, c);
  rig.start(200e6);
  rig.recorder.write(kCtrl, kEnable);
  c.check(rig.wait_state(kTrial, 2 * kUs), "search not reached");

  const unsigned table[8] = {0x21, 0x43, 0x65, 0x87, 0xa9, 0xcb, 0xed, 0x0f};
  for (unsigned i = 0; i < 8; ++i) rig.recorder.write(kTable + i, table[i]);
  rig.recorder.write(kBand, 0x5);
  rig.recorder.write(kTrim, 0xb);
  rig.recorder.write(kStatus, 0xff);
  rig.recorder.write(kCtrl, kEnable | kOutput | kHalf);
  for (unsigned i = 0; i < 8; ++i)
    c.check(rig.recorder.read(kTable + i) == table[i], format("TRIMTAB %.0f reads back wrong", kTable + i));
  c.check(rig.recorder.read(kCtrl) == (kEnable | kOutput | kHalf), "CTRL reads back wrong");
  c.check(rig.recorder.state() == kTrial || rig.recorder.state() == kCount, "writes did not land in the search");

  bool locked = rig.loop.run_until([](const Loop& l) { return l.pins().lock; }, kColdLimit);
  c.check(locked, "no LOCK after writes during the search");
  if (!locked) return;
  rig.loop.run_for(0.5 * kUs);
  Pins p = rig.pins();
  unsigned nibble = (table[p.band / 2] >> (4 * (p.band % 2))) & 15;
  c.check(p.trim == nibble, format("trim %.0f, not the written table's %.0f", p.trim, nibble));
  c.check(p.out_en && p.out_half, "output not enabled at half rate");
  c.check(rig.recorder.read(kBand) == p.band && rig.recorder.read(kTrim) == p.trim, "BAND or TRIM does not read the codes in use");
  check_calibration(c, figures, rig.recorder, 1, 200e6, p.band, rig.loop.vctrl());
}

// Rate changes with the output running, and one written with the enable
void rate_change(Case& c, const Params& params, const Figures& figures) {
  Rig rig(params, c);
  if (cold_lock(c, rig, figures, 200e6) <= 0) return;
  double cycle = rig.logic_cycle();

  auto check_order = [&](const char* what) {
    const auto& halves = rig.recorder.half_changes();
    const auto& opens = rig.recorder.gate_opens();
    c.check(halves.size() == 1 && opens.size() == 1, std::string("no single rate switch and opening, ") + what);
    if (halves.size() == 1 && opens.size() == 1)
      c.check(opens[0] - halves[0] >= 2 * cycle - 1e-12,
              format("gate opened %.1f ns after the rate switch, ", (opens[0] - halves[0]) * 1e9) + what);
  };

  for (unsigned half : {kHalf, 0u}) {
    rig.recorder.clear_edges();
    rig.recorder.write(kCtrl, kEnable | kOutput | half);
    rig.loop.run_for(1 * kUs);
    check_order(half ? "to half rate" : "to full rate");
    c.check(rig.pins().out_half == (half != 0) && rig.pins().out_en, "rate or gate wrong after the change");
  }

  rig.recorder.write(kCtrl, kEnable);
  rig.loop.run_for(0.5 * kUs);
  c.check(!rig.pins().out_en, "output not disabled");
  rig.recorder.clear_edges();
  rig.recorder.write(kCtrl, kEnable | kOutput | kHalf);
  rig.loop.run_for(1 * kUs);
  check_order("enable written with half rate");
  c.check(rig.pins().lock, "LOCK lost through the rate changes");
}

// Divider jittered across the logic's sampling instant: LOCK holds
void jitter_lock(Case& c, const Params& params, const Figures& figures) {
  Rig rig(params, c);
  if (cold_lock(c, rig, figures, 200e6) <= 0) return;
  double amplitude = 0.6 * figures.hit_s;
  rig.loop.jitter_divider(amplitude);
  rig.recorder.clear_edges();
  rig.loop.run_for(8 * kUs);
  c.check(rig.recorder.lock_falls().empty(),
          format("LOCK fell with %.0f ps of divider jitter", amplitude * 1e12));
  c.check(rig.recorder.lor_rise() == INFINITY, "lor raised by divider jitter");
}

// Lock points moved next to the monitor's taps once the search is done, as
// drift would. Just outside a tap the band steps once towards the centre.
void window_edge(Case& c, const Params& params, const Figures& figures) {
  double fref = 200e6;
  const double targets[4] = {figures.vmon_lo - 0.03, figures.vmon_lo + 0.03, figures.vmon_hi + 0.03,
                             figures.vmon_hi - 0.03};
  for (double v : targets) {
    Rig rig(params, c);
    rig.start(fref);
    rig.recorder.write(kCtrl, kEnable | kOutput);
    if (!rig.wait_state(kRelease, kColdLimit)) {
      c.check(false, "search not finished");
      return;
    }
    unsigned found = rig.pins().band;
    rig.loop.scale_oscillator(figures.ratio * fref / figures.frequency(found, v));
    bool locked = rig.loop.run_until([](const Loop& l) { return l.pins().lock; }, kColdLimit);
    c.check(locked, format("no LOCK with the lock point moved to %.3f V", v));
    if (!locked) continue;
    rig.hold_lock(c, 2 * kUs, format("with the lock point moved to %.3f V", v));
    check_calibration(c, figures, rig.recorder, 1, fref, rig.pins().band, rig.loop.vctrl());
    bool outside = v < figures.vmon_lo || v > figures.vmon_hi;
    bool stepped = std::any_of(rig.recorder.changes().begin(), rig.recorder.changes().end(),
                               [](const Recorder::Change& x) { return x.to == kStep; });
    c.check(stepped == outside, format("lock point %.3f V in band %.0f: ", v, found) +
                                    (stepped ? "stepped" : "not stepped"));
  }
}

// The lock point drifts slowly past the high tap while locked: the drift bit
// is set, and LOCK and the band are left alone
void drift(Case& c, const Params& params, const Figures& figures) {
  Rig rig(params, c);
  if (cold_lock(c, rig, figures, 200e6) <= 0) return;
  unsigned band = rig.pins().band;
  c.check((rig.recorder.read(kStatus) & 8) == 0, "drift bit set before any drift");
  double start = figures.ratio * rig.fref / figures.frequency(band, rig.loop.vctrl());
  double end = figures.ratio * rig.fref / figures.frequency(band, figures.vmon_hi + 0.03);
  rig.recorder.clear_edges();
  for (int step = 1; step <= 200; ++step) {
    rig.loop.scale_oscillator(start + (end - start) * step / 200);
    rig.loop.run_for(0.1 * kUs);
  }
  rig.loop.run_for(1 * kUs);
  c.check(rig.loop.vctrl() > figures.vmon_hi, format("Vctrl %.3f V did not drift past the tap", rig.loop.vctrl()));
  c.check((rig.recorder.read(kStatus) & 8) != 0, "drift bit not set");
  c.check(rig.recorder.lock_falls().empty() && rig.pins().lock, "LOCK dropped by the drift");
  c.check(rig.pins().band == band && rig.recorder.code_changes().empty(), "codes moved while locked");
}

// Enable cleared while locked: the gate closes first, then en and the codes
// take their reset values
void disable(Case& c, const Params& params, const Figures& figures) {
  Rig rig(params, c);
  if (cold_lock(c, rig, figures, 200e6) <= 0) return;
  rig.recorder.clear_edges();
  rig.recorder.write(kCtrl, 0);
  rig.loop.run_for(1 * kUs);
  Pins p = rig.pins();
  c.check(!p.out_en && !p.en && p.band == 0 && p.trim == 0 && p.park && p.hiz && !p.lock,
          "not back to idle after enable was cleared");
  c.check(!rig.recorder.gate_closes().empty() && !rig.recorder.code_changes().empty() &&
              rig.recorder.code_changes().front() > rig.recorder.gate_closes().front(),
          "codes moved before the gate closed");
  c.check(rig.recorder.state() == kIdle, "sequencer not idle");
}

// Manual codes and a recalibration
void manual_codes(Case& c, const Params& params, const Figures& figures) {
  Rig reference(params, c);
  if (cold_lock(c, reference, figures, 200e6) <= 0) return;
  unsigned band = reference.pins().band;

  Rig rig(params, c);
  rig.start(200e6);
  rig.recorder.write(kBand, band);
  rig.recorder.write(kTrim, 5);
  c.check(rig.cold_start(kEnable | kOutput | kManual) > 0, "no LOCK on manual codes");
  c.check(rig.pins().band == band && rig.pins().trim == 5, "manual codes not used");
  for (const auto& x : rig.recorder.changes())
    c.check(x.to != kCount, "the search ran with manual codes");

  rig.recorder.clear_edges();
  rig.recorder.write(kCtrl, kEnable | kOutput | kRecalibrate);
  c.check((rig.recorder.read(kCtrl) & kRecalibrate) == 0, "recalibrate did not clear itself");
  bool locked = rig.loop.run_until([](const Loop& l) { return l.pins().lock; }, kColdLimit);
  bool reran = std::any_of(rig.recorder.changes().begin(), rig.recorder.changes().end(),
                           [](const Recorder::Change& x) { return x.to == kBias; });
  c.check(locked && reran, "recalibrate did not rerun the cold start to lock");
}

// What a stopped divider must leave: FAIL with cal_fail and the FAULT bit, the
// loop open, and the output killed through en, with the gate reported closed
void check_stopped(Case& c, Rig& rig, const std::string& when) {
  rig.loop.run_for(1 * kUs);
  Pins p = rig.pins();
  unsigned status = rig.recorder.read(kStatus);
  c.check(p.cal_fail && (status & 4) != 0 && (status >> 4) == kFail, "not in FAIL with cal_fail " + when);
  c.check((rig.recorder.read(kFault) & 1) != 0, "FAULT does not show the stopped divider " + when);
  c.check(p.hiz && p.park && p.pfd_clr, "loop not left open " + when);
  c.check(!p.en && !p.out_en && p.gate_closed, "output not killed and reported closed " + when);
  c.check(!p.lock, "LOCK high " + when);
  c.check(rig.recorder.gate_opens().empty(), "the gate opened after the stop " + when);
}

// Logic cycles from a stop to cal_fail, or a negative number
double wait_cal_fail(Rig& rig, double from) {
  if (!rig.loop.run_until([](const Loop& l) { return l.pins().cal_fail; }, 4 * kUs)) return -1;
  return (rig.loop.time() - from) / rig.logic_cycle();
}

// The divider stops while locked, with the output at full rate, at half rate
// and disabled, at two points of the logic cycle
void divider_stop(Case& c, const Params& params, const Figures& figures) {
  const unsigned outputs[3] = {kOutput, kOutput | kHalf, 0};
  double worst = 0;
  for (int variant = 0; variant < 6; ++variant) {
    Rig rig(params, c);
    if (cold_lock(c, rig, figures, 200e6) <= 0) return;
    unsigned ctrl = kEnable | outputs[variant % 3];
    if (ctrl != (kEnable | kOutput)) rig.recorder.write(kCtrl, ctrl);
    rig.loop.run_for(0.5 * kUs + (0.3 + 0.45 * (variant / 3)) * rig.logic_cycle());
    Pins before = rig.pins();
    c.check(before.lock && before.out_en == ((ctrl & kOutput) != 0),
            format("not locked with the output as written before the stop (variant %.0f)", variant));

    rig.recorder.clear_edges();
    double stop = rig.loop.time();
    rig.stop_divider();
    double cycles = wait_cal_fail(rig, stop);
    c.check(cycles >= 0, format("no cal_fail after the divider stopped (variant %.0f)", variant));
    if (cycles < 0) continue;
    worst = std::max(worst, cycles);
    c.check(cycles <= kStopCycles + 0.01,
            format("cal_fail %.1f cycles after the divider stopped (variant %.0f)", cycles, variant));
    c.check(!rig.pins().en && !rig.pins().out_en, format("en or out_en high with cal_fail (variant %.0f)", variant));
    check_stopped(c, rig, format("(variant %.0f)", variant));
    c.check(rig.recorder.setting_changes().empty(), format("band or trim moved after the stop (variant %.0f)", variant));
  }
  std::printf("divider_stop_cycles_worst = %.2f\n", worst);
}

// The divider stops during the band count and while the loop settles
void divider_stop_search(Case& c, const Params& params) {
  for (unsigned state : {unsigned(kCount), unsigned(kSettle)}) {
    Rig rig(params, c);
    rig.start(200e6);
    rig.recorder.write(kCtrl, kEnable | kOutput);
    if (!rig.wait_state(state, kColdLimit)) {
      c.check(false, format("state %.0f not reached", state));
      continue;
    }
    rig.loop.run_for(0.3 * kUs);
    rig.recorder.clear_edges();
    double stop = rig.loop.time();
    rig.stop_divider();
    double cycles = wait_cal_fail(rig, stop);
    if (cycles < 0)
      c.check(false, format("no cal_fail after the divider stopped in state %.0f", state));
    else
      c.check(cycles <= kStopCycles + 0.01,
              format("cal_fail %.1f cycles after the divider stopped in state %.0f", cycles, state));
    check_stopped(c, rig, format("(state %.0f)", state));
  }
}

// En falls on the gate time-out, which the buffer's kill answers, and only
// then do band and trim move
void check_gate_timeout(Case& c, Rig& rig, const std::string& when) {
  double cycle = rig.logic_cycle();
  const auto& shuts = rig.recorder.gate_shuts();
  const auto& falls = rig.recorder.en_falls();
  const auto& closes = rig.recorder.gate_closes();
  if (shuts.size() != 1 || falls.size() != 1 || closes.empty()) {
    c.check(false, "no single out_en fall, en fall and gate closing " + when);
    return;
  }
  double cycles = (falls[0] - shuts[0]) / cycle;
  c.check(cycles <= kGateCycles + 0.01, format("en fell %.1f cycles after out_en ", cycles) + when);
  c.check(cycles >= kGateCycles - 1.01, format("en fell %.1f cycles after out_en, before the time-out ", cycles) + when);
  c.check(closes.front() >= falls[0], "the gate was reported closed before en fell " + when);
  for (double t : rig.recorder.setting_changes())
    c.check(t >= closes.front() + 2 * cycle - 1e-12,
            format("band or trim moved %.1f ns after the gate closed ", (t - closes.front()) * 1e9) + when);
  std::printf("%s_gate_cycles = %.2f\n", c.name.c_str(), cycles);
}

// Reset with the divider stopped in lock. The next enable finds lor held,
// because the divider's reset synchroniser never releases, and ends on the
// bound of the wait for lor.
void divider_stop_reset(Case& c, const Params& params, const Figures& figures) {
  Rig rig(params, c);
  if (cold_lock(c, rig, figures, 200e6) <= 0) return;
  double cycle = rig.logic_cycle();
  rig.recorder.clear_edges();
  rig.stop_divider();
  rig.loop.set_reset(true);
  Pins p = rig.pins();
  c.check(!p.out_en && p.park && p.hiz && p.pfd_clr, "reset did not gate, park and tri-state at once");
  rig.loop.run_for(1 * kUs);
  p = rig.pins();
  c.check(p.band == 0 && p.trim == 0 && !p.en && p.gate_closed, "band, trim or en not reset with the divider stopped");
  check_gate_timeout(c, rig, "in reset");
  rig.loop.set_reset(false);
  rig.loop.run_for(0.5 * kUs);
  c.check(rig.recorder.state() == kIdle && !rig.pins().cal_fail && (rig.recorder.read(kFault) & 1) == 0,
          "sequencer, cal_fail or FAULT not reset");

  rig.recorder.clear_edges();
  rig.recorder.write(kCtrl, kEnable | kOutput);
  bool failed = rig.loop.run_until([](const Loop& l) { return l.pins().cal_fail; }, 4 * kUs);
  c.check(failed, "no cal_fail on enable with the divider stopped");
  if (!failed) return;
  const auto& rises = rig.recorder.en_rises();
  c.check(rises.size() == 1, "en did not rise once for the bias");
  if (rises.size() == 1) {
    double cycles = (rig.loop.time() - rises[0]) / cycle;
    c.check(cycles <= kLorCycles + 0.01, format("cal_fail %.1f cycles after en rose with lor held", cycles));
    std::printf("divider_stop_lor_cycles = %.2f\n", cycles);
  }
  c.check(rig.pins().lor, "lor not held with the divider stopped through a reset");
  check_stopped(c, rig, "after the enable");
}

// Enable cleared just after the divider stopped, before the divider watch can
// act: en falls on the gate time-out and the codes reset behind the kill
void divider_stop_disable(Case& c, const Params& params, const Figures& figures) {
  Rig rig(params, c);
  if (cold_lock(c, rig, figures, 200e6) <= 0) return;
  rig.recorder.clear_edges();
  rig.stop_divider();
  rig.recorder.write(kCtrl, 0);
  rig.loop.run_for(1 * kUs);
  Pins p = rig.pins();
  c.check(!p.out_en && !p.en && p.band == 0 && p.trim == 0 && p.park && p.hiz && !p.lock && p.gate_closed,
          "not back to idle with the divider stopped");
  check_gate_timeout(c, rig, "after the disable");
  c.check(rig.recorder.state() == kIdle && !p.cal_fail && (rig.recorder.read(kFault) & 1) == 0,
          "not idle without flags after the disable");
}

struct Entry {
  const char* name;
  std::function<void(Case&)> run;
};

int run(const std::string& path) {
  Params params = Params::load(path);
  Figures figures(params);

  std::vector<Entry> entries = {
      {"cold_195", [&](Case& c) { cold_start(c, params, figures, 195e6); }},
      {"cold_205", [&](Case& c) { cold_start(c, params, figures, 205e6); }},
      {"end_band_0", [&](Case& c) { end_band(c, params, figures, 0, 254.5); }},
      {"end_band_15", [&](Case& c) { end_band(c, params, figures, 15, 257.5); }},
      {"cannot_reach", [&](Case& c) { cannot_reach(c, params, figures); }},
      {"never_locks", [&](Case& c) { never_locks(c, params); }},
      {"missing_edge", [&](Case& c) { missing_edge(c, params, figures); }},
      {"reference_stop", [&](Case& c) { reference_stop(c, params, figures); }},
      {"reference_return", [&](Case& c) { reference_return(c, params, figures); }},
      {"no_reference", [&](Case& c) { no_reference(c, params, figures); }},
      {"reset_search", [&](Case& c) { reset_search(c, params); }},
      {"reset_locked", [&](Case& c) { reset_locked(c, params, figures); }},
      {"reset_no_clock", [&](Case& c) { reset_no_clock(c, params, figures); }},
      {"register_writes", [&](Case& c) { register_writes(c, params, figures); }},
      {"rate_change", [&](Case& c) { rate_change(c, params, figures); }},
      {"jitter_lock", [&](Case& c) { jitter_lock(c, params, figures); }},
      {"window_edge", [&](Case& c) { window_edge(c, params, figures); }},
      {"drift", [&](Case& c) { drift(c, params, figures); }},
      {"disable", [&](Case& c) { disable(c, params, figures); }},
      {"manual_codes", [&](Case& c) { manual_codes(c, params, figures); }},
      {"divider_stop", [&](Case& c) { divider_stop(c, params, figures); }},
      {"divider_stop_search", [&](Case& c) { divider_stop_search(c, params); }},
      {"divider_stop_reset", [&](Case& c) { divider_stop_reset(c, params, figures); }},
      {"divider_stop_disable", [&](Case& c) { divider_stop_disable(c, params, figures); }},
  };

  int failures = 0;
  for (const Entry& entry : entries) {
    Case c{entry.name, {}};
    try {
      entry.run(c);
    } catch (const std::exception& error) {
      c.problems.push_back(std::string("stopped: ") + error.what());
    }
    if (!c.problems.empty()) {
      ++failures;
      std::string text;
      for (const std::string& p : c.problems) text += (text.empty() ? "" : "; ") + p;
      std::printf("case %s failed: %s\n", c.name.c_str(), text.c_str());
    }
    std::fflush(stdout);
  }
  std::printf("cases = %zu\n", entries.size());
  std::printf("failures = %d\n", failures);
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  if (argc != 2) {
    std::fprintf(stderr, "usage: logic_bench PARAMS\n");
    return 2;
  }
  try {
    return run(argv[1]);
  } catch (const std::exception& error) {
    std::fprintf(stderr, "error: %s\n", error.what());
    return 1;
  }
}
