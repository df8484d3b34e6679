// Waveform measurements for the tilesynth benches
#pragma once

#include <istream>
#include <stdexcept>
#include <string>
#include <vector>

namespace tilesynth {

// Every measurement that cannot give a trustworthy figure throws this.
class MeasureError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Columns of an ngspice wrdata file, the first of which is time
class Waveform {
public:
    Waveform(std::vector<std::string> names, std::vector<std::vector<double>> columns);

    const std::vector<double>& time() const { return columns_.front(); }
    const std::vector<double>& column(const std::string& name) const;
    std::vector<double> difference(const std::string& positive, const std::string& negative) const;
    const std::vector<std::string>& names() const { return names_; }
    std::size_t rows() const { return columns_.front().size(); }

private:
    std::vector<std::string> names_;
    std::vector<std::vector<double>> columns_;
};

Waveform read_wrdata(std::istream& input, const std::string& source);
Waveform read_wrdata_file(const std::string& path);

// Waveform primitives, all with linear interpolation between samples
enum class Edge { rising, falling, either };

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Edge edge);
double value_at(const std::vector<double>& time, const std::vector<double>& value, double at);
double time_above(const std::vector<double>& time, const std::vector<double>& value, double level,
                  double start, double stop);
double mean_value(const std::vector<double>& time, const std::vector<double>& value, double start,
                  double stop);

// Frequency
struct FrequencyResult {
    double hertz;
    int cycles;
};

FrequencyResult frequency(const std::vector<double>& time, const std::vector<double>& value,
                          double level, double start, double stop);

// Lock figures
enum class Pump { up, down };

double lock_error(const std::vector<double>& reference_edges,
                  const std::vector<double>& divider_edges, int cycles, double data_start,
                  double data_stop);
int count_error(const std::vector<double>& divider_edges,
                const std::vector<double>& oscillator_edges, int ratio, int cycles);
int correction_sign(const std::vector<double>& time, const std::vector<double>& reference,
                    const std::vector<double>& divider, const std::vector<double>& up,
                    const std::vector<double>& down, double vdd, double release, Pump expected);
double supply_power(const std::vector<double>& time, const std::vector<double>& supply_current,
                    const std::vector<double>& reference_edges, double vdd, int cycles);

struct LockInputs {
    std::vector<double> time;
    std::vector<double> reference;
    std::vector<double> divider;
    std::vector<double> oscillator;  // differential, or single-ended
    bool oscillator_differential = true;
    bool has_oscillator = true;      // without it the count error is not taken
    std::vector<double> up;
    std::vector<double> down;
    std::vector<double> supply_current;
    double vdd = 0;
    int ratio = 0;
    int cycles = 0;
    double release = 0;
    Pump expected = Pump::up;
};

struct LockResult {
    double lock_error_seconds;
    int count_error;
    int correction_sign;
    double power_watts;
};

LockResult lock_figures(const LockInputs& inputs);

// Phase-step response: signed offset (divider minus reference) of the nearest
// divider edge at each of the first `cycles` reference edges after `release`
std::vector<double> edge_offsets(const std::vector<double>& reference_edges,
                                 const std::vector<double>& divider_edges, double release,
                                 int cycles, double data_stop);

// Largest difference of two responses over their common cycles, as a share of the step
struct ResponseDifference {
    double fraction;
    int cycles;
    int worst_cycle;
};

ResponseDifference response_difference(const std::vector<double>& model,
                                       const std::vector<double>& reference, double step);

// Responses stored one cycle a line as "cycle value"
std::vector<double> read_response(std::istream& input, const std::string& source);
std::vector<double> read_response_file(const std::string& path);

// Output pulse widths
struct PulseResult {
    double min_pulse_fraction;
    int pulses;
};

PulseResult pulse_widths(const std::vector<double>& time, const std::vector<double>& differential,
                         const std::vector<double>& half, double vdd, double period, double start,
                         double stop);

// Reference spur: harmonics of fref in a control voltage over whole periods from `start`,
// fitted together with a straight line, and the sidebands they give through the
// oscillator's gain
struct SpurInputs {
    double reference_hz = 0;
    double gain_hz_per_volt = 0;
    double start = 0;
    int periods = 0;
    int harmonics = 1;
};

struct SpurResult {
    std::vector<double> amplitudes;    // volts, at k fref for k = 1, 2, ...
    std::vector<double> sideband_dbc;  // each against the carrier
    double slope;                      // volts a second
};

SpurResult reference_spur(const std::vector<double>& time, const std::vector<double>& value,
                          const SpurInputs& inputs);

}  // namespace tilesynth
