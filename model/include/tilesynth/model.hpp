// Event-driven model of the tilesynth loop with the Verilated start-up logic
#pragma once

#include <cstdint>
#include <functional>
#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

namespace tilesynth {

class ParamError : public std::runtime_error {
 public:
  ParamError(const std::string& entry, const std::string& message)
      : std::runtime_error(message), entry_(entry) {}
  const std::string& entry() const { return entry_; }

 private:
  std::string entry_;
};

class Params {
 public:
  static Params load(const std::string& path);

  // Only the entries named in required must be present; every entry found is still checked.
  static Params load_subset(const std::string& path, const std::vector<std::string>& required);

  double number(const std::string& name) const;
  const std::vector<double>& list(const std::string& name) const;
  bool has(const std::string& name) const { return values_.count(name) != 0; }
  const std::string& path() const { return path_; }

 private:
  std::string path_;
  std::map<std::string, std::vector<double>> values_;
};

struct Pins {
  bool en, park, hiz, pfd_clr, guard, out_en, out_half, gate_closed, lock, lor, cal_fail;
  unsigned band, trim, reg_rdata;
};

// Analog controls that a test condition can hold in place of the logic's outputs
struct Controls {
  bool en = true;
  bool park = false;
  bool hiz = false;
  bool pfd_clr = false;
  bool guard = false;
  bool out_en = false;
  bool out_half = false;
  unsigned band = 0;
  unsigned trim = 0;
};

class Loop {
 public:
  explicit Loop(const Params& params, std::uint64_t seed = 1);
  ~Loop();
  Loop(const Loop&) = delete;
  Loop& operator=(const Loop&) = delete;

  void start_reference(double frequency_hz);
  void stop_reference();
  void set_reset(bool asserted);
  void write_register(unsigned address, unsigned data);
  unsigned read_register(unsigned address);
  void run_for(double seconds);
  bool run_until(const std::function<bool(const Loop&)>& done, double limit_seconds);
  double time() const;
  Pins pins() const;
  double vctrl() const;
  double frequency() const;
  double last_phase_error() const;
  void on_logic_edge(std::function<void(const Loop&)> observer);
  void scale_oscillator(double factor);
  void jitter_divider(double amplitude_s);

  // Additions beyond the shared interface
  void on_phase_error(std::function<void(const Loop&)> observer);  // after every pulse pair
  std::uint64_t phase_errors() const;          // pulse pairs so far
  std::uint64_t reference_edges() const;       // rising edges of ref_clk so far
  double last_reference_input() const;         // last rising edge at the reference input, s
  double reference_period() const;             // of the running or last reference, s
  double pump_current() const;                 // into the filter now, A
  bool lock_hit() const;                       // the detector's sampled hit, as the logic sees it
  bool oscillator_running() const;

  // Test conditions for the phase-step run
  void hold_controls(const Controls& controls);  // the logic's outputs are ignored from now on
  void release_controls();
  void preset_filter(double vctrl_v);            // every filter node at rest at vctrl_v
  void preset_divider_edge(double time_s);       // next div_clk rising edge, at the present frequency
  void stop_divider();                           // div_clk and the buffer's acknowledge hold from now on

 private:
  struct Impl;
  std::unique_ptr<Impl> impl_;
};

}  // namespace tilesynth
