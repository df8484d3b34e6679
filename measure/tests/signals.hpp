// Synthetic waveforms with known crossings
#pragma once

#include <algorithm>
#include <cmath>
#include <functional>
#include <vector>

namespace signals {

constexpr double pi = 3.14159265358979323846;

inline std::vector<double> time_axis(double start, double stop, double step) {
    std::vector<double> time;
    const long count = std::lround((stop - start) / step);
    for (long i = 0; i <= count; ++i) time.push_back(start + i * step);
    return time;
}

inline std::vector<double> sampled(const std::vector<double>& time,
                                   const std::function<double(double)>& shape) {
    std::vector<double> value;
    for (double t : time) value.push_back(shape(t));
    return value;
}

// Logic pulses whose rising 50% points are at `rises`, each `width` long from
// 50% to 50%, with linear ramps of `ramp`.
inline double logic_level(double t, const std::vector<double>& rises, double width, double ramp,
                          double vdd) {
    auto after = std::upper_bound(rises.begin(), rises.end(), t + 0.5 * ramp);
    if (after == rises.begin()) return 0;
    const double rise = *(after - 1);
    const double ramp_up = t - (rise - 0.5 * ramp);
    const double fall_start = rise + width - 0.5 * ramp;
    if (t < fall_start) return vdd * std::min(1.0, ramp_up / ramp);
    return vdd * std::max(0.0, 1 - (t - fall_start) / ramp);
}

// A single logic pulse, or a step when width is infinite
inline double logic_pulse(double t, double rise, double width, double ramp, double vdd) {
    return logic_level(t, {rise}, width, ramp, vdd);
}

// Differential output whose zero crossings are exactly `edges`, a half sine
// between each pair, starting positive
inline double half_sines(double t, const std::vector<double>& edges, double amplitude) {
    auto after = std::upper_bound(edges.begin(), edges.end(), t);
    if (after == edges.begin() || after == edges.end()) return 0;
    const std::size_t k = static_cast<std::size_t>(after - edges.begin()) - 1;
    const double sign = k % 2 == 0 ? 1 : -1;
    return sign * amplitude * std::sin(pi * (t - edges[k]) / (edges[k + 1] - edges[k]));
}

inline std::vector<double> cumulative(double start, const std::vector<double>& steps) {
    std::vector<double> result{start};
    for (double step : steps) result.push_back(result.back() + step);
    return result;
}

}  // namespace signals
