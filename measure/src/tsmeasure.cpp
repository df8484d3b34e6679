// tsmeasure: bench figures from ngspice wrdata files
#include "tilesynth/measure.hpp"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <set>
#include <string>

using namespace tilesynth;

namespace {

const char* const usage =
    "usage: tsmeasure freq|lock|pulses|offsets|compare|spur [--name value ...]";

class Options {
public:
    Options(int argc, char** argv, int first, const std::set<std::string>& allowed) {
        for (int i = first; i < argc; i += 2) {
            const std::string key = argv[i];
            if (key.rfind("--", 0) != 0) throw MeasureError("unexpected argument '" + key + "'");
            const std::string name = key.substr(2);
            if (!allowed.count(name)) throw MeasureError("unknown option '" + key + "'");
            if (i + 1 >= argc) throw MeasureError("option '" + key + "' has no value");
            if (!values_.emplace(name, argv[i + 1]).second)
                throw MeasureError("option '" + key + "' given twice");
        }
    }

    bool has(const std::string& name) const { return values_.count(name) != 0; }

    const std::string& text(const std::string& name) const {
        auto found = values_.find(name);
        if (found == values_.end()) throw MeasureError("option '--" + name + "' is required");
        return found->second;
    }

    double number(const std::string& name) const {
        const std::string& word = text(name);
        char* end = nullptr;
        errno = 0;
        const double value = std::strtod(word.c_str(), &end);
        if (end == word.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
            throw MeasureError("option '--" + name + "' is not a number: '" + word + "'");
        return value;
    }

    double number(const std::string& name, double fallback) const {
        return has(name) ? number(name) : fallback;
    }

    int count(const std::string& name) const {
        const std::string& word = text(name);
        char* end = nullptr;
        errno = 0;
        const long value = std::strtol(word.c_str(), &end, 10);
        if (end == word.c_str() || *end != '\0' || errno == ERANGE || value < 1 || value > 1000000)
            throw MeasureError("option '--" + name + "' is not a positive whole number: '" + word +
                               "'");
        return static_cast<int>(value);
    }

private:
    std::map<std::string, std::string> values_;
};

void print_figure(const char* name, double value) { std::printf("%s = %.7g\n", name, value); }
void print_figure(const char* name, int value) { std::printf("%s = %d\n", name, value); }

int run_freq(const Options& options) {
    const Waveform waveform = read_wrdata_file(options.text("file"));
    const auto& time = waveform.time();
    const auto value = options.has("signaln")
                           ? waveform.difference(options.text("signal"), options.text("signaln"))
                           : waveform.column(options.text("signal"));

    const double start = options.number("from", time.front());
    const double stop = options.number("to", time.back());
    const auto result = frequency(time, value, options.number("level", 0.0), start, stop);

    print_figure("freq_ghz", result.hertz * 1e-9);
    print_figure("cycles", result.cycles);
    return 0;
}

int run_lock(const Options& options) {
    const Waveform waveform = read_wrdata_file(options.text("file"));

    LockInputs inputs;
    inputs.time = waveform.time();
    inputs.reference = waveform.column(options.text("ref"));
    inputs.divider = waveform.column(options.text("div"));
    // without an oscillator column (a behavioural oscillator) there is no count to take
    inputs.has_oscillator = options.has("osc");
    inputs.oscillator_differential = options.has("oscn");
    if (inputs.has_oscillator)
        inputs.oscillator = inputs.oscillator_differential
                                ? waveform.difference(options.text("osc"), options.text("oscn"))
                                : waveform.column(options.text("osc"));
    else if (inputs.oscillator_differential)
        throw MeasureError("option '--oscn' needs '--osc'");
    inputs.up = waveform.column(options.text("up"));
    inputs.down = waveform.column(options.text("dn"));
    inputs.supply_current = waveform.column(options.text("supply"));
    inputs.vdd = options.number("vdd");
    if (inputs.has_oscillator)
        inputs.ratio = options.count("ratio");
    else if (options.has("ratio"))
        throw MeasureError("option '--ratio' needs '--osc'");
    inputs.cycles = options.count("cycles");
    inputs.release = options.number("release");

    const std::string& expect = options.text("expect");
    if (expect == "up")
        inputs.expected = Pump::up;
    else if (expect == "dn")
        inputs.expected = Pump::down;
    else
        throw MeasureError("option '--expect' must be up or dn, not '" + expect + "'");

    const LockResult result = lock_figures(inputs);
    print_figure("lock_error_ps", result.lock_error_seconds * 1e12);
    if (inputs.has_oscillator) print_figure("count_error", result.count_error);
    print_figure("correction_sign", result.correction_sign);
    print_figure("power_mw", result.power_watts * 1e3);
    return 0;
}

int run_pulses(const Options& options) {
    const Waveform waveform = read_wrdata_file(options.text("file"));
    const auto& time = waveform.time();
    const auto differential = waveform.difference(options.text("outp"), options.text("outn"));
    const auto& half = waveform.column(options.text("half"));

    const double start = options.number("from", time.front());
    const double stop = options.number("to", time.back());
    const auto result = pulse_widths(time, differential, half, options.number("vdd"),
                                     options.number("period"), start, stop);

    print_figure("min_pulse_pct", result.min_pulse_fraction * 100);
    print_figure("pulses", result.pulses);
    return 0;
}

// one line a cycle after release: cycle and offset in ps
int run_offsets(const Options& options) {
    const Waveform waveform = read_wrdata_file(options.text("file"));
    const auto& time = waveform.time();
    const double threshold = 0.5 * options.number("vdd");
    if (!(threshold > 0)) throw MeasureError("vdd must be positive");
    const auto reference = crossings(time, waveform.column(options.text("ref")), threshold, Edge::rising);
    const auto divider = crossings(time, waveform.column(options.text("div")), threshold, Edge::rising);
    const auto offsets = edge_offsets(reference, divider, options.number("release"),
                                      options.count("cycles"), time.back());

    const std::string& path = options.text("out");
    std::FILE* out = std::fopen(path.c_str(), "w");
    if (!out) throw MeasureError("cannot write " + path);
    for (std::size_t k = 0; k < offsets.size(); ++k)
        std::fprintf(out, "%zu %.6f\n", k, offsets[k] * 1e12);
    if (std::fclose(out) != 0) throw MeasureError("cannot write " + path);

    print_figure("step_ps", offsets.front() * 1e12);
    print_figure("cycles", static_cast<int>(offsets.size()));
    return 0;
}

int run_compare(const Options& options) {
    const auto model = read_response_file(options.text("model"));
    const auto reference = read_response_file(options.text("reference"));
    const auto result = response_difference(model, reference, options.number("step"));
    print_figure("model_error_pct", result.fraction * 100);
    print_figure("compared_cycles", result.cycles);
    print_figure("worst_cycle", result.worst_cycle);
    return 0;
}

int run_spur(const Options& options) {
    const Waveform waveform = read_wrdata_file(options.text("file"));
    SpurInputs inputs;
    inputs.reference_hz = options.number("fref");
    inputs.gain_hz_per_volt = options.number("gain");
    inputs.start = options.number("from");
    inputs.periods = options.count("periods");
    inputs.harmonics = options.has("harmonics") ? options.count("harmonics") : 3;
    const SpurResult result =
        reference_spur(waveform.time(), waveform.column(options.text("signal")), inputs);

    print_figure("ref_spur_dbc", result.sideband_dbc.front());
    print_figure("ripple_uv", result.amplitudes.front() * 1e6);
    for (std::size_t k = 1; k < result.amplitudes.size(); ++k) {
        const std::string prefix = "harmonic" + std::to_string(k + 1);
        print_figure((prefix + "_dbc").c_str(), result.sideband_dbc[k]);
        print_figure((prefix + "_uv").c_str(), result.amplitudes[k] * 1e6);
    }
    print_figure("drift_mv_us", result.slope * 1e-3);
    print_figure("periods", inputs.periods);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        if (argc < 2) throw MeasureError(usage);
        const std::string command = argv[1];

        if (command == "freq")
            return run_freq(Options(argc, argv, 2, {"file", "signal", "signaln", "from", "to", "level"}));
        if (command == "lock")
            return run_lock(Options(argc, argv, 2,
                                    {"file", "ref", "div", "osc", "oscn", "up", "dn", "supply",
                                     "vdd", "ratio", "cycles", "release", "expect"}));
        if (command == "pulses")
            return run_pulses(Options(argc, argv, 2,
                                      {"file", "outp", "outn", "half", "period", "vdd", "from", "to"}));
        if (command == "offsets")
            return run_offsets(Options(argc, argv, 2,
                                       {"file", "ref", "div", "vdd", "release", "cycles", "out"}));
        if (command == "spur")
            return run_spur(Options(argc, argv, 2,
                                    {"file", "signal", "fref", "gain", "from", "periods", "harmonics"}));
        if (command == "compare")
            return run_compare(Options(argc, argv, 2, {"model", "reference", "step"}));
        throw MeasureError("unknown command '" + command + "'; " + usage);
    } catch (const std::exception& failure) {
        std::fflush(stdout);
        std::fprintf(stderr, "error: %s\n", failure.what());
        return 1;
    }
}
