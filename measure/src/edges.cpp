// Crossings, interpolation and window integrals
#include "tilesynth/measure.hpp"

#include <algorithm>

namespace tilesynth {

namespace {

void check_trace(const std::vector<double>& time, const std::vector<double>& value) {
    if (time.size() != value.size()) throw MeasureError("time and value differ in length");
    if (time.size() < 2) throw MeasureError("fewer than two samples");
}

void check_window(const std::vector<double>& time, double start, double stop) {
    if (!(stop > start)) throw MeasureError("window ends before it starts");
    if (start < time.front() || stop > time.back())
        throw MeasureError("window reaches outside the data");
}

double interpolate(double t0, double v0, double t1, double v1, double at) {
    return v0 + (v1 - v0) * (at - t0) / (t1 - t0);
}

}  // namespace

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Edge edge) {
    check_trace(time, value);
    std::vector<double> result;
    for (std::size_t i = 1; i < time.size(); ++i) {
        const bool was_above = value[i - 1] >= level;
        const bool is_above = value[i] >= level;
        if (was_above == is_above) continue;

        const bool rising = is_above;
        if ((edge == Edge::rising && !rising) || (edge == Edge::falling && rising)) continue;

        const double t0 = time[i - 1], t1 = time[i];
        const double v0 = value[i - 1], v1 = value[i];
        result.push_back(t0 + (level - v0) * (t1 - t0) / (v1 - v0));
    }
    return result;
}

double value_at(const std::vector<double>& time, const std::vector<double>& value, double at) {
    check_trace(time, value);
    if (at < time.front() || at > time.back())
        throw MeasureError("time " + std::to_string(at) + " is outside the data");
    auto upper = std::upper_bound(time.begin(), time.end(), at);
    if (upper == time.end()) return value.back();
    const std::size_t i = static_cast<std::size_t>(upper - time.begin());
    return interpolate(time[i - 1], value[i - 1], time[i], value[i], at);
}

double time_above(const std::vector<double>& time, const std::vector<double>& value, double level,
                  double start, double stop) {
    check_trace(time, value);
    check_window(time, start, stop);
    double total = 0;
    for (std::size_t i = 1; i < time.size(); ++i) {
        const double a = std::max(time[i - 1], start);
        const double b = std::min(time[i], stop);
        if (!(b > a)) continue;
        const double va = interpolate(time[i - 1], value[i - 1], time[i], value[i], a);
        const double vb = interpolate(time[i - 1], value[i - 1], time[i], value[i], b);

        if (va >= level && vb >= level) {
            total += b - a;
        } else if (va >= level || vb >= level) {
            const double cross = a + (level - va) * (b - a) / (vb - va);
            total += va >= level ? cross - a : b - cross;
        }
    }
    return total;
}

double mean_value(const std::vector<double>& time, const std::vector<double>& value, double start,
                  double stop) {
    check_trace(time, value);
    check_window(time, start, stop);
    double area = 0;
    for (std::size_t i = 1; i < time.size(); ++i) {
        const double a = std::max(time[i - 1], start);
        const double b = std::min(time[i], stop);
        if (!(b > a)) continue;
        const double va = interpolate(time[i - 1], value[i - 1], time[i], value[i], a);
        const double vb = interpolate(time[i - 1], value[i - 1], time[i], value[i], b);
        area += 0.5 * (va + vb) * (b - a);
    }
    return area / (stop - start);
}

}  // namespace tilesynth
