// tsmodel: command line of the loop model
#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include "tilesynth/blocks.hpp"
#include "tilesynth/figures.hpp"
#include "tilesynth/noise.hpp"

using namespace tilesynth;

namespace {

struct Failure : std::runtime_error {
  using std::runtime_error::runtime_error;
};

const char* kUsage =
    "usage: tsmodel all --params P\n"
    "       tsmodel cold --params P --fref HZ\n"
    "       tsmodel step --params P --band B --trim T --vctrl V --fref HZ --error S --cycles K --out FILE\n"
    "       tsmodel spectrum --params P --out FILE\n"
    "       tsmodel drift --cold P1 --hot P2\n"
    "       tsmodel trimtab --params P --slow P2 --fast P3 --crossings P4,P5,...\n";

class Options {
 public:
  Options(int argc, char** argv, const std::set<std::string>& allowed) {
    for (int k = 2; k < argc; k += 2) {
      std::string key = argv[k];
      if (key.rfind("--", 0) != 0 || !allowed.count(key.substr(2)))
        throw Failure("unknown option '" + key + "'");
      if (k + 1 >= argc) throw Failure("option '" + key + "' needs a value");
      if (values_.count(key.substr(2))) throw Failure("option '" + key + "' given twice");
      values_[key.substr(2)] = argv[k + 1];
    }
    for (const std::string& name : allowed)
      if (!values_.count(name)) throw Failure("option '--" + name + "' is missing");
  }

  std::string text(const std::string& name) const { return values_.at(name); }

  double number(const std::string& name, double low, double high) const {
    const std::string& word = values_.at(name);
    errno = 0;
    char* end = nullptr;
    double value = std::strtod(word.c_str(), &end);
    if (end == word.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
      throw Failure("option '--" + name + "': '" + word + "' is not a number");
    if (value < low || value > high)
      throw Failure("option '--" + name + "': " + word + " lies outside " + std::to_string(low) + " to " +
                    std::to_string(high));
    return value;
  }

  unsigned whole(const std::string& name, unsigned low, unsigned high) const {
    double value = number(name, low, high);
    if (value != std::floor(value)) throw Failure("option '--" + name + "' must be a whole number");
    return static_cast<unsigned>(value);
  }

 private:
  std::map<std::string, std::string> values_;
};

void print(const std::string& name, double value) {
  if (!std::isfinite(value)) throw Failure("figure " + name + " is not finite");
  std::printf("%s = %.6g\n", name.c_str(), value);
}

double cpu_seconds() { return static_cast<double>(std::clock()) / CLOCKS_PER_SEC; }

std::string mhz_name(double fref) { return std::to_string(static_cast<int>(std::lround(fref * 1e-6))); }

// Lock point of the jitter estimate: the typical band at 200 MHz with the logic's trim
struct NoisePoint {
  int band;
  LoopGain gain;
  double duty, f0_hz;
};

NoisePoint noise_point(const Params& params, const TrimTable& trims) {
  int ratio = static_cast<int>(params.number("divide_ratio"));
  NoisePoint point;
  point.band = typical_band(params);
  double fref = 6e9 / ratio;
  point.gain = loop_gain(params, point.band, trims[point.band], fref);
  point.duty = params.number("pfd_reset_ps") * 1e-12 * fref;
  point.f0_hz = ratio * fref;
  return point;
}

void print_jitter(const NoiseReport& noise) {
  print("model_jitter_ps", noise.jitter_ps);
  for (const NoiseSource& source : noise.sources) print("model_jitter_" + source.name + "_ps", source.jitter_ps);
}

// all

int command_all(const Options& options) {
  Params params = Params::load(options.text("params"));

  // Bandwidth and peaking at every lock point that the band search and its window check can
  // leave from 195 to 205 MHz, and where the cold starts through the logic at 41 references
  // ended, with the logic's own trim table
  TrimTable trims = logic_trim_table(params);
  Bandwidth search = search_bandwidth(params, trims);
  int outside = 0;
  Bandwidth calibrated = calibrated_bandwidth(params, &outside);
  Bandwidth bw = merge(search, calibrated);
  print("model_bw_min_mhz", bw.min_hz * 1e-6);
  print("model_bw_max_mhz", bw.max_hz * 1e-6);
  print("model_peaking_db", bw.peaking_db);
  print("model_bw_min_margin_mhz", bw.min_hz * 1e-6 - 3);
  print("model_bw_max_margin_mhz", 6 - bw.max_hz * 1e-6);
  print("model_peaking_margin_db", 1.5 - bw.peaking_db);
  print("model_bw_points", bw.points);
  print("model_bw_min_band", bw.min_band);
  print("model_bw_min_fref_mhz", bw.min_fref_hz * 1e-6);
  print("model_bw_max_band", bw.max_band);
  print("model_bw_max_fref_mhz", bw.max_fref_hz * 1e-6);
  print("model_peaking_band", bw.peaking_band);
  print("model_detector_gain", DetectorCurve(params).gain());
  print("model_bw_calibrated_min_mhz", calibrated.min_hz * 1e-6);
  print("model_bw_calibrated_max_mhz", calibrated.max_hz * 1e-6);
  print("model_peaking_calibrated_db", calibrated.peaking_db);
  print("model_bw_calibrated_outside", outside);

  // The same table over every lock point inside the pump's window, for comparison
  Bandwidth window = bandwidth(params, trims);
  print("model_bw_window_min_mhz", window.min_hz * 1e-6);
  print("model_bw_window_max_mhz", window.max_hz * 1e-6);
  print("model_peaking_window_db", window.peaking_db);

  // Jitter estimate at the typical band's lock point
  NoisePoint point = noise_point(params, trims);
  print_jitter(integrate_noise(params, point.gain, point.duty, point.f0_hz));
  print("model_jitter_band", point.band);
  // Standard output carries figures only, so the label goes to standard error.
  std::fprintf(stderr, "note: model_jitter_ps and model_jitter_<source>_ps are estimates from device noise and simulated sensitivities\n");

  // Cold start and reference return at both ends of the reference range
  double cold = 0, back = 0, lor = 0;
  for (double reference : {kRefLow, kRefHigh}) {
    ReturnRun run = reference_return(params, reference);
    if (!run.cold.locked)
      throw Failure("no lock within 40 us of enable at " + mhz_name(reference) + " MHz (band " +
                    std::to_string(run.cold.band) + ", Vctrl " + std::to_string(run.cold.vctrl_v) + " V" +
                    (run.cold.cal_fail ? ", calibration failed)" : ")"));
    if (!run.lor_seen) throw Failure("LOR not set within 2 us of the reference stopping at " + mhz_name(reference) + " MHz");
    if (!run.returned) throw Failure("no lock within 40 us of the reference's return at " + mhz_name(reference) + " MHz");
    print("model_cold_lock_" + mhz_name(reference) + "_us", run.cold.lock_s * 1e6);
    print("model_return_lock_" + mhz_name(reference) + "_us", run.return_s * 1e6);
    print("model_cold_band_" + mhz_name(reference), run.cold.band);
    cold = std::max(cold, run.cold.lock_s);
    back = std::max(back, run.return_s);
    lor = std::max(lor, run.lor_periods);
  }
  print("model_cold_lock_us", cold * 1e6);
  print("model_return_lock_us", back * 1e6);

  // Holdover, with the last reference edge on either watchdog phase
  double departure = 0;
  Holdover worst;
  for (int phase = 0; phase < 2; ++phase) {
    Holdover run = holdover(params, trims, phase);
    if (!run.locked) throw Failure("holdover: no lock in band " + std::to_string(run.band) + " with manual codes");
    if (!run.lor_seen) throw Failure("holdover: LOR not set within 2 us of the reference stopping");
    lor = std::max(lor, run.lor_periods);
    if (phase == 0 || run.departure_pct > departure) {
      departure = run.departure_pct;
      worst = run;
    }
  }
  print("model_lor_periods", lor);
  print("model_holdover_pct", departure);
  print("model_holdover_band", worst.band);
  print("model_holdover_fref_mhz", worst.fref_hz * 1e-6);
  print("model_holdover_vctrl_v", worst.locked_vctrl_v);
  print("model_holdover_locked_band", worst.locked_band);
  print("model_cpu_s", cpu_seconds());
  return 0;
}

int command_cold(const Options& options) {
  Params params = Params::load(options.text("params"));
  double fref = options.number("fref", 1e8, 4e8);
  ColdStart run = cold_start(params, fref);
  if (!run.locked)
    throw Failure("no lock within 40 us of enable (band " + std::to_string(run.band) + ", Vctrl " +
                  std::to_string(run.vctrl_v) + " V" + (run.cal_fail ? ", calibration failed)" : ")"));
  print("cold_lock_us", run.lock_s * 1e6);
  print("band", run.band);
  print("trim", run.trim);
  print("vctrl_v", run.vctrl_v);
  print("model_cpu_s", cpu_seconds());
  return 0;
}

int command_step(const Options& options) {
  Controls controls;
  controls.band = options.whole("band", 0, 15);
  // The step holds the logic in one band, so the file needs that band's curve alone and
  // no noise entries; every entry it holds is still checked.
  Params params = Params::load_subset(options.text("params"), step_entries(static_cast<int>(controls.band)));
  controls.trim = options.whole("trim", 0, 15);
  double fref = options.number("fref", 1e8, 4e8);
  // "lock" starts the step at the band's own lock point on the model's curve, so that the
  // step is a phase step alone, as the transistor run starts at its own fitted lock point.
  double vctrl = options.text("vctrl") == "lock"
                     ? Oscillator(params).lock_point(static_cast<int>(controls.band),
                                                     params.number("divide_ratio") * fref)
                     : options.number("vctrl", 0, 1.4);
  double error = options.number("error", -2e-9, 2e-9);
  unsigned cycles = options.whole("cycles", 1, 1000000);
  std::ofstream out(options.text("out"));
  if (!out) throw Failure("cannot write " + options.text("out"));

  Loop loop(params);
  start_phase_step(loop, params, controls, vctrl, fref, error);
  double start = loop.time();

  std::vector<double> errors;
  loop.on_phase_error([&](const Loop& l) { errors.push_back(l.last_phase_error()); });
  bool done = loop.run_until([&](const Loop&) { return errors.size() >= cycles; }, (cycles + 2) / fref);
  if (!done) throw Failure("the step run gave " + std::to_string(errors.size()) + " pulse pairs, not " + std::to_string(cycles));
  char line[64];
  for (unsigned k = 0; k < cycles; ++k) {
    std::snprintf(line, sizeof line, "%u %.6g\n", k, errors[k] * 1e12);
    out << line;
  }
  out.close();
  if (!out) throw Failure("cannot write " + options.text("out"));
  print("model_vctrl_v", vctrl);
  print("model_cpu_s", cpu_seconds());
  print("model_sim_us", (loop.time() - start) * 1e6);
  return 0;
}

// Phase noise by source at the jitter estimate's lock point, in dBc/Hz
int command_spectrum(const Options& options) {
  Params params = Params::load(options.text("params"));
  NoisePoint point = noise_point(params, logic_trim_table(params));
  NoiseDensities densities = noise_densities(params);
  std::vector<SourceDensity> sources = output_densities(densities, point.gain, point.duty);

  std::ofstream out(options.text("out"));
  if (!out) throw Failure("cannot write " + options.text("out"));
  out << "# offset_hz total";
  for (const SourceDensity& source : sources) out << " " << source.name;
  out << "\n";

  // Trapezoids in log f over the written points, as a check on the file against the estimate
  constexpr int points_per_decade = 50;
  const int decades = static_cast<int>(std::lround(std::log10(jitter_band_high_hz / jitter_band_low_hz)));
  const int points = decades * points_per_decade + 1;
  double variance = 0, last_total = 0, last_f = 0;
  char cell[32];

  // L(f) = S(f) / 2. A source with no noise is written as -400 dBc/Hz, so that every cell parses.
  auto dbc = [](double density) { return density > 0 ? 10.0 * std::log10(density / 2.0) : -400.0; };
  for (int k = 0; k < points; ++k) {
    double f = jitter_band_low_hz * std::pow(10.0, static_cast<double>(k) / points_per_decade);
    std::vector<double> values;
    double total = 0;
    for (const SourceDensity& source : sources) {
      values.push_back(source.density(f));
      total += values.back();
    }
    if (!std::isfinite(total) || total <= 0) throw Failure("phase noise at " + std::to_string(f) + " Hz is not positive");
    if (k > 0) variance += 0.5 * (total * f + last_total * last_f) * std::log(f / last_f);
    last_total = total;
    last_f = f;

    std::snprintf(cell, sizeof cell, "%.6g", f);
    out << cell;
    std::snprintf(cell, sizeof cell, " %.3f", dbc(total));
    out << cell;
    for (double value : values) {
      std::snprintf(cell, sizeof cell, " %.3f", dbc(value));
      out << cell;
    }
    out << "\n";
  }
  out.close();
  if (!out) throw Failure("cannot write " + options.text("out"));

  print_jitter(integrate_noise(densities, point.gain, point.duty, point.f0_hz));
  print("model_jitter_band", point.band);
  print("spectrum_points", points);
  print("spectrum_jitter_ps", phase_to_jitter_ps(variance, point.f0_hz));
  std::fprintf(stderr, "note: the spectrum and the jitter figures are estimates from device noise and simulated sensitivities\n");
  return 0;
}

int command_drift(const Options& options) {
  Params cold = Params::load_subset(options.text("cold"), drift_entries());
  Params hot = Params::load_subset(options.text("hot"), drift_entries());
  Drift result = drift(cold, hot);
  print("drift_margin_mv", result.margin_v * 1e3);
  print("drift_cold_to_hot_mv", result.cold_to_hot_v * 1e3);
  print("drift_hot_to_cold_mv", result.hot_to_cold_v * 1e3);
  print("drift_worst_band", result.worst_band);
  print("drift_worst_target_ghz", result.worst_target_hz * 1e-9);
  print("drift_pairs", result.pairs);
  return 0;
}

int command_trimtab(const Options& options) {
  std::vector<Params> corners, crossings;
  std::string command = "tsmodel trimtab";
  for (const char* name : {"params", "slow", "fast"}) {
    corners.push_back(Params::load(options.text(name)));
    command += std::string(" --") + name + " " + options.text(name);
  }
  std::string list = options.text("crossings");
  command += " --crossings " + list;
  for (std::size_t from = 0; from <= list.size();) {
    std::size_t to = std::min(list.find(',', from), list.size());
    if (to == from) throw Failure("option '--crossings' holds an empty file name");
    crossings.push_back(Params::load(list.substr(from, to - from)));
    from = to + 1;
  }
  std::cout << trim_table_text(corners, crossings, command);
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  try {
    if (argc < 2) throw Failure(std::string("no command\n") + kUsage);
    std::string command = argv[1];
    if (command == "all") return command_all(Options(argc, argv, {"params"}));
    if (command == "cold") return command_cold(Options(argc, argv, {"params", "fref"}));
    if (command == "step")
      return command_step(
          Options(argc, argv, {"params", "band", "trim", "vctrl", "fref", "error", "cycles", "out"}));
    if (command == "spectrum") return command_spectrum(Options(argc, argv, {"params", "out"}));
    if (command == "drift") return command_drift(Options(argc, argv, {"cold", "hot"}));
    if (command == "trimtab") return command_trimtab(Options(argc, argv, {"params", "slow", "fast", "crossings"}));
    throw Failure("unknown command '" + command + "'");
  } catch (const std::exception& error) {
    std::fflush(stdout);
    std::string message = error.what();
    for (char& c : message)
      if (c == '\n') c = ' ';
    std::fprintf(stderr, "error: %s\n", message.c_str());
    return 1;
  }
}
