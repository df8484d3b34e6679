// Reference spur from the ripple of the control voltage
#include "tilesynth/measure.hpp"

#include <algorithm>
#include <cmath>

namespace tilesynth {

namespace {

constexpr double pi = 3.14159265358979323846;

// Grid points a period for the fit. A piecewise-linear trace resampled this
// finely keeps the fref component to about 1e-5 of itself.
constexpr int grid_per_period = 2048;

// Normal equations by Gaussian elimination with partial pivoting
std::vector<double> solve(std::vector<std::vector<double>> matrix, std::vector<double> rhs) {
    const std::size_t n = rhs.size();
    for (std::size_t column = 0; column < n; ++column) {
        std::size_t pivot = column;
        for (std::size_t row = column + 1; row < n; ++row)
            if (std::fabs(matrix[row][column]) > std::fabs(matrix[pivot][column])) pivot = row;
        if (!(std::fabs(matrix[pivot][column]) > 1e-12))
            throw MeasureError("the ripple fit is singular");
        std::swap(matrix[pivot], matrix[column]);
        std::swap(rhs[pivot], rhs[column]);
        for (std::size_t row = column + 1; row < n; ++row) {
            const double factor = matrix[row][column] / matrix[column][column];
            for (std::size_t k = column; k < n; ++k) matrix[row][k] -= factor * matrix[column][k];
            rhs[row] -= factor * rhs[column];
        }
    }
    std::vector<double> result(n);
    for (std::size_t row = n; row-- > 0;) {
        double sum = rhs[row];
        for (std::size_t k = row + 1; k < n; ++k) sum -= matrix[row][k] * result[k];
        result[row] = sum / matrix[row][row];
    }
    return result;
}

}  // namespace

SpurResult reference_spur(const std::vector<double>& time, const std::vector<double>& value,
                          const SpurInputs& inputs) {
    if (time.size() != value.size()) throw MeasureError("time and value differ in length");
    if (time.size() < 2) throw MeasureError("fewer than two samples");
    if (!(inputs.reference_hz > 0)) throw MeasureError("reference frequency must be positive");
    if (!(inputs.gain_hz_per_volt > 0)) throw MeasureError("oscillator gain must be positive");
    if (inputs.periods < 1) throw MeasureError("periods must be at least 1");
    if (inputs.harmonics < 1 || inputs.harmonics > 20)
        throw MeasureError("harmonics must be 1 to 20");

    const double period = 1 / inputs.reference_hz;
    const double start = inputs.start;
    const double stop = start + inputs.periods * period;
    if (start < time.front() || stop > time.back())
        throw MeasureError("window reaches outside the data");

    // A trace that skips over part of a cycle of the highest harmonic has no ripple to read.
    const double coarsest = period / (8.0 * inputs.harmonics);
    auto first = std::upper_bound(time.begin(), time.end(), start);
    auto last = std::lower_bound(time.begin(), time.end(), stop);
    for (auto at = first - 1; at != last && at + 1 != time.end(); ++at)
        if (*(at + 1) - *at > coarsest)
            throw MeasureError("time step of " + std::to_string((*(at + 1) - *at) * 1e12) +
                               " ps in the window is too coarse for " +
                               std::to_string(inputs.harmonics) + " harmonics");

    // Least-squares fit of a line and the harmonics of fref over whole periods. The line takes
    // the loop's slow drift, which would otherwise leak into the fref component.
    const int points = inputs.periods * grid_per_period;
    const std::size_t terms = 2 + 2 * static_cast<std::size_t>(inputs.harmonics);
    std::vector<std::vector<double>> normal(terms, std::vector<double>(terms, 0));
    std::vector<double> projection(terms, 0);
    std::vector<double> basis(terms);
    std::size_t cursor = static_cast<std::size_t>(first - time.begin());
    if (cursor > 0) --cursor;

    for (int i = 0; i < points; ++i) {
        const double offset = (i + 0.5) * period / grid_per_period;
        const double t = start + offset;
        while (cursor + 2 < time.size() && time[cursor + 1] < t) ++cursor;
        const double t0 = time[cursor], t1 = time[cursor + 1];
        const double v = value[cursor] + (value[cursor + 1] - value[cursor]) * (t - t0) / (t1 - t0);

        basis[0] = 1;
        basis[1] = offset / (stop - start) - 0.5;
        for (int k = 1; k <= inputs.harmonics; ++k) {
            const double angle = 2 * pi * k * offset / period;
            basis[2 * k] = std::cos(angle);
            basis[2 * k + 1] = std::sin(angle);
        }
        for (std::size_t a = 0; a < terms; ++a) {
            projection[a] += basis[a] * v;
            for (std::size_t b = 0; b < terms; ++b) normal[a][b] += basis[a] * basis[b];
        }
    }
    const auto coefficients = solve(normal, projection);

    SpurResult result;
    result.slope = coefficients[1] / (stop - start);
    for (int k = 1; k <= inputs.harmonics; ++k) {
        const double amplitude = std::hypot(coefficients[2 * k], coefficients[2 * k + 1]);
        if (!std::isfinite(amplitude)) throw MeasureError("the ripple fit gave no finite amplitude");
        result.amplitudes.push_back(amplitude);
        // narrow-band FM: each sideband is half the modulation index, gain*A/(k fref)
        result.sideband_dbc.push_back(
            20 * std::log10(inputs.gain_hz_per_volt * amplitude / (2 * k * inputs.reference_hz)));
    }
    // wrdata prints nine digits, so a smaller ripple than this is not in the data
    double largest = 0;
    for (auto at = first - 1; at != last + (last != time.end()); ++at)
        largest = std::max(largest, std::fabs(value[static_cast<std::size_t>(at - time.begin())]));
    if (!(result.amplitudes.front() > 1e-9 * largest))
        throw MeasureError("no ripple at the reference frequency above the data's resolution");
    return result;
}

}  // namespace tilesynth
