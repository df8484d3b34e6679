// Frequency, lock and pulse figures
#include "tilesynth/measure.hpp"

#include <algorithm>
#include <cmath>

namespace tilesynth {

namespace {

std::vector<double> inside(const std::vector<double>& edges, double start, double stop) {
    std::vector<double> result;
    for (double t : edges)
        if (t >= start && t <= stop) result.push_back(t);
    return result;
}

std::string count_text(std::size_t found, int needed, const char* what) {
    return std::to_string(found) + " " + what + " found, " + std::to_string(needed) + " needed";
}

double median_period(const std::vector<double>& edges) {
    std::vector<double> periods;
    for (std::size_t i = 1; i < edges.size(); ++i) periods.push_back(edges[i] - edges[i - 1]);
    std::nth_element(periods.begin(), periods.begin() + periods.size() / 2, periods.end());
    return periods[periods.size() / 2];
}

}  // namespace

FrequencyResult frequency(const std::vector<double>& time, const std::vector<double>& value,
                          double level, double start, double stop) {
    if (!(stop > start)) throw MeasureError("window ends before it starts");
    if (start < time.front() || stop > time.back())
        throw MeasureError("window reaches outside the data");

    const auto edges = inside(crossings(time, value, level, Edge::rising), start, stop);
    if (edges.size() < 2)
        throw MeasureError("too few rising crossings: " + count_text(edges.size(), 2, "edges"));

    // whole cycles between the first and last rising crossing
    const int cycles = static_cast<int>(edges.size()) - 1;
    return {cycles / (edges.back() - edges.front()), cycles};
}

double lock_error(const std::vector<double>& reference_edges,
                  const std::vector<double>& divider_edges, int cycles, double data_start,
                  double data_stop) {
    if (cycles < 1) throw MeasureError("cycles must be at least 1");
    if (reference_edges.size() < static_cast<std::size_t>(cycles) + 1)
        throw MeasureError("too few reference edges: " +
                           count_text(reference_edges.size(), cycles + 1, "edges"));
    if (divider_edges.empty()) throw MeasureError("no divider edges");

    const std::size_t last = reference_edges.size() - 1;
    const std::size_t first = last - static_cast<std::size_t>(cycles) + 1;
    const double period = (reference_edges[last] - reference_edges[last - cycles]) / cycles;

    double worst = 0;
    for (std::size_t i = first; i <= last; ++i) {
        const double reference = reference_edges[i];

        // A divider edge that lags the last reference edge may be cut off by
        // the end of the run, so the data must reach half a period beyond it.
        if (reference - 0.5 * period < data_start || reference + 0.5 * period > data_stop)
            throw MeasureError("data ends within half a reference period of the edge at " +
                               std::to_string(reference * 1e9) + " ns");

        auto after = std::lower_bound(divider_edges.begin(), divider_edges.end(), reference);
        double nearest = INFINITY;
        if (after != divider_edges.end()) nearest = std::min(nearest, *after - reference);
        if (after != divider_edges.begin()) nearest = std::min(nearest, reference - *(after - 1));
        worst = std::max(worst, nearest);
    }
    return worst;
}

int count_error(const std::vector<double>& divider_edges,
                const std::vector<double>& oscillator_edges, int ratio, int cycles) {
    if (cycles < 1) throw MeasureError("cycles must be at least 1");
    if (ratio < 1) throw MeasureError("ratio must be at least 1");
    if (divider_edges.size() < static_cast<std::size_t>(cycles) + 1)
        throw MeasureError("too few divider edges: " +
                           count_text(divider_edges.size(), cycles + 1, "edges"));

    int worst = 0;
    const std::size_t last = divider_edges.size() - 1;
    for (std::size_t k = last - static_cast<std::size_t>(cycles) + 1; k <= last; ++k) {
        // oscillator edges in [previous divider edge, this divider edge)
        auto begin = std::lower_bound(oscillator_edges.begin(), oscillator_edges.end(),
                                      divider_edges[k - 1]);
        auto end = std::lower_bound(oscillator_edges.begin(), oscillator_edges.end(),
                                    divider_edges[k]);
        const int count = static_cast<int>(end - begin);
        worst = std::max(worst, std::abs(count - ratio));
    }
    return worst;
}

int correction_sign(const std::vector<double>& time, const std::vector<double>& reference,
                    const std::vector<double>& divider, const std::vector<double>& up,
                    const std::vector<double>& down, double vdd, double release, Pump expected) {
    const double threshold = 0.5 * vdd;
    const auto reference_edges = crossings(time, reference, threshold, Edge::rising);
    const auto divider_edges = crossings(time, divider, threshold, Edge::rising);
    if (reference_edges.size() < 2) throw MeasureError("too few reference edges for a period");

    // first reference or divider edge after release
    double first = INFINITY;
    auto reference_after = std::upper_bound(reference_edges.begin(), reference_edges.end(), release);
    auto divider_after = std::upper_bound(divider_edges.begin(), divider_edges.end(), release);
    if (reference_after != reference_edges.end()) first = std::min(first, *reference_after);
    if (divider_after != divider_edges.end()) first = std::min(first, *divider_after);
    if (std::isinf(first)) throw MeasureError("no reference or divider edge after release");

    // Both pump pulses of that comparison start within this window, and a
    // wide one is still judged if it runs past the end.
    const double stop = first + 0.5 * median_period(reference_edges);
    if (stop > time.back()) throw MeasureError("data ends before the first correction is over");
    const double up_width = time_above(time, up, threshold, first, stop);
    const double down_width = time_above(time, down, threshold, first, stop);

    if (up_width == 0 && down_width == 0) throw MeasureError("no pump pulse after release");
    if (up_width == down_width) throw MeasureError("UP and DN pulses are equally wide");
    const Pump wider = up_width > down_width ? Pump::up : Pump::down;
    return wider == expected ? 1 : -1;
}

double supply_power(const std::vector<double>& time, const std::vector<double>& supply_current,
                    const std::vector<double>& reference_edges, double vdd, int cycles) {
    if (cycles < 1) throw MeasureError("cycles must be at least 1");
    if (reference_edges.size() < static_cast<std::size_t>(cycles) + 1)
        throw MeasureError("too few reference edges: " +
                           count_text(reference_edges.size(), cycles + 1, "edges"));

    const double stop = reference_edges.back();
    const double start = reference_edges[reference_edges.size() - 1 - cycles];

    // ngspice counts a source's current into its positive node, so a supply
    // that delivers power shows a negative current.
    const double power = vdd * -mean_value(time, supply_current, start, stop);
    if (!(power > 0)) throw MeasureError("supply delivers no power (wrong column or source?)");
    return power;
}

LockResult lock_figures(const LockInputs& inputs) {
    if (!(inputs.vdd > 0)) throw MeasureError("vdd must be positive");
    const auto& time = inputs.time;
    const double threshold = 0.5 * inputs.vdd;
    const double oscillator_level = inputs.oscillator_differential ? 0.0 : threshold;

    const auto reference_edges = crossings(time, inputs.reference, threshold, Edge::rising);
    const auto divider_edges = crossings(time, inputs.divider, threshold, Edge::rising);

    LockResult result{};
    result.lock_error_seconds =
        lock_error(reference_edges, divider_edges, inputs.cycles, time.front(), time.back());
    if (inputs.has_oscillator) {
        const auto oscillator_edges =
            crossings(time, inputs.oscillator, oscillator_level, Edge::rising);
        result.count_error =
            count_error(divider_edges, oscillator_edges, inputs.ratio, inputs.cycles);
    }
    result.correction_sign = correction_sign(time, inputs.reference, inputs.divider, inputs.up,
                                             inputs.down, inputs.vdd, inputs.release,
                                             inputs.expected);
    result.power_watts =
        supply_power(time, inputs.supply_current, reference_edges, inputs.vdd, inputs.cycles);
    return result;
}

PulseResult pulse_widths(const std::vector<double>& time, const std::vector<double>& differential,
                         const std::vector<double>& half, double vdd, double period, double start,
                         double stop) {
    if (!(vdd > 0)) throw MeasureError("vdd must be positive");
    if (!(period > 0)) throw MeasureError("period must be positive");
    if (!(stop > start)) throw MeasureError("window ends before it starts");
    if (start < time.front() || stop > time.back())
        throw MeasureError("window reaches outside the data");

    const double threshold = 0.5 * vdd;
    const auto edges = inside(crossings(time, differential, 0.0, Edge::either), start, stop);
    const auto half_edges = crossings(time, half, threshold, Edge::either);
    if (edges.size() < 2)
        throw MeasureError("too few output crossings: " + count_text(edges.size(), 2, "crossings"));

    double shortest = INFINITY;
    for (std::size_t k = 0; k + 1 < edges.size(); ++k) {
        const double begin = edges[k];
        const double width = edges[k + 1] - begin;

        // rate selected at the pulse's start, the faster one if it changes inside
        const bool half_rate = value_at(time, half, begin) >= threshold;
        const auto change = std::upper_bound(half_edges.begin(), half_edges.end(), begin);
        const bool rate_changes = change != half_edges.end() && *change < edges[k + 1];
        const double selected = half_rate && !rate_changes ? 2 * period : period;

        shortest = std::min(shortest, width / selected);
    }
    return {shortest, static_cast<int>(edges.size()) - 1};
}

}  // namespace tilesynth
