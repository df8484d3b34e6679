// Event-driven loop around the Verilated logic
#include "tilesynth/model.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <queue>
#include <string>

#include "Vpll_logic.h"
#include "verilated.h"

#include "tilesynth/blocks.hpp"

namespace tilesynth {
namespace {

const double kNever = std::numeric_limits<double>::infinity();

enum class Kind { ref_in, ref_clk, div_clk, pfd_reset, dead_zone, guard, sample_ref, sample_div, gate, bias };

struct Event {
  double time;
  std::uint64_t order;
  Kind kind;
  unsigned generation;
  bool level;  // edge direction, or UP (true) / DN (false) for the detector's timers
};

struct Later {
  bool operator()(const Event& a, const Event& b) const {
    return a.time != b.time ? a.time > b.time : a.order > b.order;
  }
};

// Five-point Gauss-Legendre on [0, 1]
const double kNodes[5] = {0.046910077030668, 0.230765344947158, 0.5, 0.769234655052842, 0.953089922969332};
const double kWeights[5] = {0.118463442528095, 0.239314335249683, 0.284444444444444, 0.239314335249683,
                            0.118463442528095};

}  // namespace

struct Loop::Impl {
  Loop* owner;

  // block figures
  Oscillator oscillator;
  DetectorCurve detector;
  Filter filter;
  double ratio;
  std::vector<double> up_a, dn_a;
  // The lock sampler, guard, monitor, bias start-up and output gate serve the logic alone.
  // A file for a phase step with the logic held may leave them out (NaN here): the samplers
  // then stay idle, and a run that lets the logic drive, or holds the guard on, stops with
  // the name of the first entry missing.
  std::string missing_logic_entry, params_path;

  double leak_a, offset_s, reset_s, dead_s, hit_lead_s, hit_lag_s, guard_s;
  double div_delay_s, ref_delay_s, vmon_lo, vmon_hi, bias_s, gate_s;

  // logic
  std::unique_ptr<VerilatedContext> context;
  std::unique_ptr<Vpll_logic> logic;
  bool rst_n = true, reg_we = false;
  unsigned reg_addr = 0, reg_wdata = 0;
  bool lock = false, lor = false, cal_fail = false;
  unsigned reg_rdata = 0;
  bool held = false;
  Controls applied{false, true, true, true, false, false, false, 0, 0};
  bool gate_closed = true;

  // state
  double now = 0;
  FilterState nodes = FilterState::Zero();
  bool oscillator_on = false;
  bool divider_stopped = false;
  double phase = 0;  // oscillator cycles into the divider period
  bool falling_done = true;
  double scale = 1;
  double jitter = 0;
  std::uint64_t random_state;

  bool reference_running = false, ref_in = false, ref_clk = false, div_clk = false;
  double period = 5e-9, last_ref_in = -kNever;
  unsigned ref_generation = 0, div_generation = 0, pfd_generation = 0, bias_generation = 0;

  bool up = false, dn = false, up_on = false, dn_on = false, forced_off = false;
  double overlap_a = 0;
  bool hit_ref = false, hit_div = false;
  double up_time = 0, dn_time = 0, last_error = 0;
  std::uint64_t pairs = 0, ref_edges = 0;

  std::priority_queue<Event, std::vector<Event>, Later> events;
  std::uint64_t order = 0;
  std::vector<std::function<void(const Loop&)>> logic_observers, error_observers;

  Impl(Loop* loop, const Params& params, std::uint64_t seed)
      : owner(loop),
        oscillator(params),
        detector(params),
        filter(FilterValues::from(params)),
        ratio(params.number("divide_ratio")),
        leak_a(params.number("cp_leak_na") * 1e-9),
        offset_s(params.number("cp_offset_ps") * 1e-12),
        reset_s(params.number("pfd_reset_ps") * 1e-12),
        dead_s(params.number("pfd_dead_zone_ps") * 1e-12),
        hit_lead_s(logic_entry(params, "pfd_hit_lead_ps", 1e-12)),
        hit_lag_s(logic_entry(params, "pfd_hit_lag_ps", 1e-12)),
        guard_s(logic_entry(params, "pfd_guard_ns", 1e-9)),
        div_delay_s(params.number("div_delay_ps") * 1e-12),
        ref_delay_s(params.number("ref_delay_ps") * 1e-12),
        vmon_lo(logic_entry(params, "vmon_lo_v", 1)),
        vmon_hi(logic_entry(params, "vmon_hi_v", 1)),
        bias_s(logic_entry(params, "bias_startup_ns", 1e-9)),
        gate_s(logic_entry(params, "out_gate_ns", 1e-9)),
        random_state(seed) {
    for (double value : params.list("cp_up_ua")) up_a.push_back(value * 1e-6);
    for (double value : params.list("cp_dn_ua")) dn_a.push_back(value * 1e-6);
    phase = ratio / 2;

    // Flops start at zero, so a reset net made by a flop starts low and never falls. Its
    // flops take their reset on their first clock edge instead.
    context = std::make_unique<VerilatedContext>();
    context->randReset(0);
    logic = std::make_unique<Vpll_logic>(context.get(), "pll_logic");
    rst_n = false;
    evaluate();
    rst_n = true;
    evaluate();
  }

  ~Impl() { logic->final(); }

  // An entry of the logic's alone, or NaN with its name kept when the file leaves it out
  double logic_entry(const Params& params, const char* name, double scale) {
    if (params_path.empty()) params_path = params.path();
    if (params.has(name)) return params.number(name) * scale;
    if (missing_logic_entry.empty()) missing_logic_entry = name;
    return std::numeric_limits<double>::quiet_NaN();
  }

  void need_logic_entries(const std::string& what) const {
    if (!missing_logic_entry.empty())
      throw ParamError(missing_logic_entry, params_path + ": entry '" + missing_logic_entry +
                                                "' is missing, and " + what + " needs it");
  }

  void schedule(double time, Kind kind, unsigned generation = 0, bool level = false) {
    events.push({time, order++, kind, generation, level});
  }

  double random_uniform() {
    std::uint64_t z = (random_state += 0x9e3779b97f4a7c15ULL);
    z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ULL;
    z = (z ^ (z >> 27)) * 0x94d049bb133111ebULL;
    z ^= z >> 31;
    return static_cast<double>(z >> 11) * 0x1.0p-53;
  }

  // pump

  double pump() const {
    if (applied.hiz) return leak_a;
    if (forced_off) return 0;
    bool up_drive = up && up_on, dn_drive = dn && dn_on;
    unsigned trim = applied.trim & 15;
    if (up_drive && dn_drive) return overlap_a;
    if (up_drive) return up_a[trim];
    if (dn_drive) return -dn_a[trim];
    return 0;
  }

  // oscillator phase over a filter segment

  double cycles(const Filter::Segment& segment, double length) const {
    if (length <= 0) return 0;
    int band = applied.band & 15;
    double step = std::min(1e-9, 2.0 / std::max(segment.fastest_rate(), 1.0));
    int pieces = std::max(1, static_cast<int>(std::ceil(length / step)));
    double h = length / pieces, sum = 0;
    for (int piece = 0; piece < pieces; ++piece)
      for (int k = 0; k < 5; ++k)
        sum += kWeights[k] * oscillator.frequency(band, segment.vctrl((piece + kNodes[k]) * h));
    return sum * h * scale;
  }

  double crossing(const Filter::Segment& segment, double need, double length, double total) const {
    int band = applied.band & 15;
    double low = 0, high = length;
    double tau = length * need / total;
    for (int step = 0; step < 60; ++step) {
      double error = cycles(segment, tau) - need;
      if (std::abs(error) < 1e-9) break;
      (error < 0 ? low : high) = tau;
      double rate = scale * oscillator.frequency(band, segment.vctrl(tau));
      double next = tau - error / rate;
      tau = (next > low && next < high) ? next : 0.5 * (low + high);
      if (high - low < 1e-18) break;
    }
    return tau;
  }

  // One event, or one divider threshold, or the limit. Returns false at the limit.
  bool step(double limit) {
    if (!held) need_logic_entries("a run driven by the logic");
    double next = events.empty() ? kNever : events.top().time;
    double stop = std::max(now, std::min(next, limit));
    Filter::Segment segment = filter.segment(nodes, applied.park, pump());

    if (oscillator_on && !divider_stopped) {
      double target = falling_done ? ratio : ratio / 2;
      double need = target - phase;
      double total = cycles(segment, stop - now);
      if (total >= need) {
        double tau = crossing(segment, need, stop - now, total);
        nodes = segment.at(tau);
        now += tau;
        double edge = now + div_delay_s + (jitter > 0 ? (2 * random_uniform() - 1) * jitter : 0);
        if (falling_done) {
          phase = 0;
          falling_done = false;
          schedule(edge, Kind::div_clk, div_generation, true);
        } else {
          phase = target;
          falling_done = true;
          schedule(edge, Kind::div_clk, div_generation, false);
        }
        return true;
      }
      phase += total;
    }
    nodes = segment.at(stop - now);
    now = stop;
    if (next > limit) return false;

    Event event = events.top();
    events.pop();
    process(event);
    return true;
  }

  void process(const Event& event) {
    switch (event.kind) {
      case Kind::ref_in:
        if (event.generation != ref_generation) return;
        ref_in = event.level;
        if (ref_in) last_ref_in = now;
        schedule(now + ref_delay_s, Kind::ref_clk, 0, ref_in);
        if (reference_running) schedule(now + period / 2, Kind::ref_in, ref_generation, !ref_in);
        return;
      case Kind::ref_clk:
        ref_clk = event.level;
        if (ref_clk) {
          ++ref_edges;
          reference_edge();
          if (!std::isnan(hit_lead_s)) schedule(now + reset_s + hit_lead_s, Kind::sample_ref);
        }
        evaluate();
        return;
      case Kind::div_clk:
        if (event.generation != div_generation) return;
        div_clk = event.level;
        if (div_clk) {
          divider_edge();
          if (!std::isnan(hit_lag_s)) schedule(now + reset_s + hit_lag_s, Kind::sample_div);
        }
        evaluate();
        return;
      case Kind::pfd_reset:
        if (event.generation != pfd_generation) return;
        last_error = dn_time - up_time;
        up = dn = up_on = dn_on = false;
        ++pfd_generation;
        ++pairs;
        for (auto& observer : error_observers) observer(*owner);
        return;
      case Kind::dead_zone:
        if (event.generation != pfd_generation) return;
        if (event.level && up && !dn) up_on = true;
        if (!event.level && dn && !up) dn_on = true;
        return;
      case Kind::guard:
        if (event.generation != pfd_generation || !applied.guard) return;
        if (event.level ? (up && !dn) : (dn && !up)) forced_off = true;
        return;
      case Kind::sample_ref:
        hit_ref = up;
        return;
      case Kind::sample_div:
        hit_div = dn;
        return;
      case Kind::gate:
        if (divider_stopped) return;
        gate_closed = event.level;
        evaluate();
        return;
      case Kind::bias:
        if (event.generation == bias_generation && applied.en) oscillator_on = true;
        return;
    }
  }

  // detector

  // While both pulses are on, the pump delivers what the detector curve and the static
  // offset give for this error, less what the lone pulse has already delivered.
  double overlap_current() const {
    unsigned trim = applied.trim & 15;
    double error = dn_time - up_time;
    double side = error >= 0 ? up_a[trim] : dn_a[trim];
    double lone = std::max(0.0, std::abs(error) - dead_s) * (error >= 0 ? side : -side);
    double target = side * detector.charge(error) + 0.5 * (up_a[trim] + dn_a[trim]) * offset_s;
    return (target - lone) / reset_s;
  }

  void start_pulse(bool is_up) {
    if (up && dn) {
      up_on = dn_on = true;
      overlap_a = overlap_current();
      schedule(now + reset_s, Kind::pfd_reset, pfd_generation);
      return;
    }
    if (dead_s > 0)
      schedule(now + dead_s, Kind::dead_zone, pfd_generation, is_up);
    else
      (is_up ? up_on : dn_on) = true;
    if (!std::isnan(guard_s)) schedule(now + guard_s, Kind::guard, pfd_generation, is_up);
  }

  void reference_edge() {
    if (!applied.pfd_clr && !up) {
      up = true;
      up_time = now;
      start_pulse(true);
    }
    // The guard lets the pump go at each reference edge unless a lone pulse is already too long.
    forced_off = applied.guard && ((up && !dn && now - up_time >= guard_s) || (dn && !up && now - dn_time >= guard_s));
  }

  void divider_edge() {
    if (applied.pfd_clr || dn) return;
    dn = true;
    dn_time = now;
    start_pulse(false);
  }

  void clear_detector() {
    up = dn = up_on = dn_on = false;
    forced_off = false;
    ++pfd_generation;
  }

  // logic

  void evaluate() {
    Vpll_logic& l = *logic;
    double v = nodes[2];
    l.ref_clk = ref_clk;
    l.div_clk = div_clk;
    l.rst_n = rst_n;
    l.lock_hit = (hit_ref || hit_div) && !applied.pfd_clr;
    l.vlo = v < vmon_lo;
    l.vhi = v > vmon_hi;
    l.gate_closed = gate_closed;
    l.reg_we = reg_we;
    l.reg_addr = reg_addr & 15;
    l.reg_wdata = reg_wdata & 255;
    l.eval();

    lock = l.lock;
    lor = l.lor;
    cal_fail = l.cal_fail;
    reg_rdata = l.reg_rdata;
    if (!held) {
      Controls next;
      next.en = l.en;
      next.park = l.park;
      next.hiz = l.hiz;
      next.pfd_clr = l.pfd_clr;
      next.guard = l.guard;
      next.out_en = l.out_en;
      next.out_half = l.out_half;
      next.band = l.band;
      next.trim = l.trim;
      apply(next, false);
    }
    for (auto& observer : logic_observers) observer(*owner);
  }

  void apply(const Controls& next, bool at_once) {
    if (next.guard) need_logic_entries("the guard");
    if (next.en != applied.en) {
      ++bias_generation;
      oscillator_on = false;
      if (next.en) {
        if (at_once)
          oscillator_on = true;
        else
          schedule(now + bias_s, Kind::bias, bias_generation);
      }
    }
    if (next.pfd_clr && !applied.pfd_clr) clear_detector();
    if (!next.guard) forced_off = false;
    if (next.out_en != applied.out_en) {
      if (at_once)
        gate_closed = !next.out_en;
      else
        schedule(now + gate_s, Kind::gate, 0, !next.out_en);
    }
    // The buffer's static kill holds the gate closed while the bias is off
    if (!next.en) gate_closed = true;
    applied = next;
  }

  void run_to(double end) {
    while (step(end)) {
    }
  }
};

Loop::Loop(const Params& params, std::uint64_t seed) : impl_(std::make_unique<Impl>(this, params, seed)) {}

Loop::~Loop() = default;

void Loop::start_reference(double frequency_hz) {
  if (!(frequency_hz > 0)) throw std::invalid_argument("reference frequency must be positive");
  Impl& m = *impl_;
  ++m.ref_generation;
  m.reference_running = true;
  m.period = 1 / frequency_hz;
  m.schedule(m.now, Kind::ref_in, m.ref_generation, !m.ref_in);
}

void Loop::stop_reference() {
  ++impl_->ref_generation;
  impl_->reference_running = false;
}

void Loop::set_reset(bool asserted) {
  impl_->rst_n = !asserted;
  impl_->evaluate();
}

void Loop::write_register(unsigned address, unsigned data) {
  Impl& m = *impl_;
  if (!m.reference_running) throw std::logic_error("a register write needs the reference running");
  double cycle = 2 * m.period;
  m.reg_addr = address;
  m.reg_wdata = data;
  m.reg_we = true;
  run_for(4 * cycle);
  m.reg_we = false;
  run_for(4 * cycle);
}

unsigned Loop::read_register(unsigned address) {
  impl_->reg_addr = address;
  impl_->evaluate();
  return impl_->reg_rdata;
}

void Loop::run_for(double seconds) { impl_->run_to(impl_->now + seconds); }

bool Loop::run_until(const std::function<bool(const Loop&)>& done, double limit_seconds) {
  double end = impl_->now + limit_seconds;
  if (done(*this)) return true;
  while (impl_->step(end))
    if (done(*this)) return true;
  return done(*this);
}

double Loop::time() const { return impl_->now; }

Pins Loop::pins() const {
  const Impl& m = *impl_;
  const Controls& c = m.applied;
  return {c.en,   c.park,   c.hiz,        c.pfd_clr, c.guard,   c.out_en, c.out_half, m.gate_closed,
          m.lock, m.lor,    m.cal_fail,   c.band,    c.trim,    m.reg_rdata};
}

double Loop::vctrl() const { return impl_->nodes[2]; }

double Loop::frequency() const {
  const Impl& m = *impl_;
  if (!m.oscillator_on) return 0;
  return m.scale * m.oscillator.frequency(m.applied.band & 15, m.nodes[2]);
}

double Loop::last_phase_error() const { return impl_->last_error; }

void Loop::on_logic_edge(std::function<void(const Loop&)> observer) {
  impl_->logic_observers.push_back(std::move(observer));
}

void Loop::scale_oscillator(double factor) {
  if (!(factor > 0)) throw std::invalid_argument("oscillator scale must be positive");
  impl_->scale = factor;
}

void Loop::jitter_divider(double amplitude_s) {
  if (amplitude_s < 0) throw std::invalid_argument("jitter amplitude must not be negative");
  impl_->jitter = amplitude_s;
}

void Loop::on_phase_error(std::function<void(const Loop&)> observer) {
  impl_->error_observers.push_back(std::move(observer));
}

std::uint64_t Loop::phase_errors() const { return impl_->pairs; }
std::uint64_t Loop::reference_edges() const { return impl_->ref_edges; }
double Loop::last_reference_input() const { return impl_->last_ref_in; }
double Loop::reference_period() const { return impl_->period; }
double Loop::pump_current() const { return impl_->pump(); }
bool Loop::lock_hit() const { return (impl_->hit_ref || impl_->hit_div) && !impl_->applied.pfd_clr; }
bool Loop::oscillator_running() const { return impl_->oscillator_on; }

void Loop::hold_controls(const Controls& controls) {
  impl_->held = true;
  impl_->apply(controls, true);
}

void Loop::release_controls() {
  impl_->held = false;
  impl_->evaluate();
}

void Loop::preset_filter(double vctrl_v) { impl_->nodes = FilterState::Constant(vctrl_v); }

// The buffer resolves out_en on divider clocks, so its acknowledge stops with the divider
void Loop::stop_divider() {
  ++impl_->div_generation;
  impl_->divider_stopped = true;
}

void Loop::preset_divider_edge(double time_s) {
  Impl& m = *impl_;
  if (!m.oscillator_on) throw std::logic_error("the divider can be preset only with the oscillator running");
  double due = (time_s - m.div_delay_s - m.now) * frequency();
  if (!(due > 0) || due > m.ratio)
    throw std::logic_error("the preset divider edge must fall within one divider period from now");
  ++m.div_generation;
  m.phase = m.ratio - due;
  m.falling_done = m.phase >= m.ratio / 2;
  m.div_clk = !m.falling_done;
}

}  // namespace tilesynth
