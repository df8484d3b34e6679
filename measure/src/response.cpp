// Phase-step responses of the loop and their comparison
#include "tilesynth/measure.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace tilesynth {

std::vector<double> edge_offsets(const std::vector<double>& reference_edges,
                                 const std::vector<double>& divider_edges, double release,
                                 int cycles, double data_stop) {
    if (cycles < 1) throw MeasureError("cycles must be at least 1");
    if (divider_edges.empty()) throw MeasureError("no divider edges");

    auto first = std::upper_bound(reference_edges.begin(), reference_edges.end(), release);
    const auto available = static_cast<std::size_t>(reference_edges.end() - first);
    if (available < static_cast<std::size_t>(cycles) + 1)
        throw MeasureError("too few reference edges after release: " + std::to_string(available) +
                           " found, " + std::to_string(cycles + 1) + " needed");
    const double period = *(first + 1) - *first;

    std::vector<double> offsets;
    for (int k = 0; k < cycles; ++k) {
        const double reference = *(first + k);
        if (reference + 0.5 * period > data_stop)
            throw MeasureError("data ends within half a reference period of the edge at " +
                               std::to_string(reference * 1e9) + " ns");

        // nearest divider edge, either side
        auto after = std::lower_bound(divider_edges.begin(), divider_edges.end(), reference);
        double offset = INFINITY;
        if (after != divider_edges.end()) offset = *after - reference;
        if (after != divider_edges.begin() && reference - *(after - 1) < std::fabs(offset))
            offset = *(after - 1) - reference;
        if (std::fabs(offset) > 0.5 * period)
            throw MeasureError("no divider edge within half a period of the reference edge at " +
                               std::to_string(reference * 1e9) + " ns");
        offsets.push_back(offset);
    }
    return offsets;
}

ResponseDifference response_difference(const std::vector<double>& model,
                                       const std::vector<double>& reference, double step) {
    if (!(std::fabs(step) > 0)) throw MeasureError("the step size must not be zero");
    const std::size_t cycles = std::min(model.size(), reference.size());
    if (cycles < 2) throw MeasureError("fewer than two common cycles to compare");

    ResponseDifference result{0, static_cast<int>(cycles), 0};
    for (std::size_t k = 0; k < cycles; ++k) {
        const double difference = std::fabs(model[k] - reference[k]) / std::fabs(step);
        if (difference > result.fraction) {
            result.fraction = difference;
            result.worst_cycle = static_cast<int>(k);
        }
    }
    return result;
}

std::vector<double> read_response(std::istream& input, const std::string& source) {
    std::vector<double> values;
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        ++number;
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        std::istringstream words(line);
        long cycle = -1;
        std::string value_text, extra;
        words >> cycle >> value_text;
        char* end = nullptr;
        errno = 0;
        const double value = std::strtod(value_text.c_str(), &end);
        if (!words || value_text.empty() || *end != '\0' || errno == ERANGE ||
            !std::isfinite(value) || (words >> extra))
            throw MeasureError(source + ":" + std::to_string(number) + ": not 'cycle value'");
        if (cycle != static_cast<long>(values.size()))
            throw MeasureError(source + ":" + std::to_string(number) + ": cycle " +
                               std::to_string(cycle) + " out of order");
        values.push_back(value);
    }
    if (values.empty()) throw MeasureError(source + ": no cycles");
    return values;
}

std::vector<double> read_response_file(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw MeasureError("cannot read " + path);
    return read_response(file, path);
}

}  // namespace tilesynth
