// ngspice wrdata reader
#include "tilesynth/measure.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

namespace tilesynth {

namespace {

std::vector<std::string> split_words(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word) words.push_back(word);
    return words;
}

bool parse_number(const std::string& word, double& number) {
    const char* begin = word.c_str();
    char* end = nullptr;
    number = std::strtod(begin, &end);
    // ngspice writes subnormal values such as -8.7e-309, which strtod flags with
    // ERANGE; only an overflow, which comes back infinite, is refused.
    return end != begin && *end == '\0' && std::isfinite(number);
}

bool is_blank(const std::string& line) {
    return line.find_first_not_of(" \t\r") == std::string::npos;
}

}  // namespace

Waveform::Waveform(std::vector<std::string> names, std::vector<std::vector<double>> columns)
    : names_(std::move(names)), columns_(std::move(columns)) {
    if (names_.empty() || names_.size() != columns_.size())
        throw MeasureError("waveform has no columns or a name count that does not match");
}

const std::vector<double>& Waveform::column(const std::string& name) const {
    for (std::size_t i = 0; i < names_.size(); ++i)
        if (names_[i] == name) return columns_[i];
    throw MeasureError("no column '" + name + "'");
}

std::vector<double> Waveform::difference(const std::string& positive,
                                         const std::string& negative) const {
    const auto& plus = column(positive);
    const auto& minus = column(negative);
    std::vector<double> result(plus.size());
    for (std::size_t i = 0; i < plus.size(); ++i) result[i] = plus[i] - minus[i];
    return result;
}

Waveform read_wrdata(std::istream& input, const std::string& source) {
    std::string line;
    std::size_t line_number = 0;

    // header
    if (!std::getline(input, line)) throw MeasureError(source + ": empty file");
    ++line_number;
    std::vector<std::string> names = split_words(line);
    if (names.empty() || names.front() != "time")
        throw MeasureError(source + ": first line is not a header starting with 'time'");
    std::set<std::string> seen;
    for (const auto& name : names)
        if (!seen.insert(name).second)
            throw MeasureError(source + ": column '" + name +
                               "' appears twice (was wr_singlescale set?)");

    // rows
    std::vector<std::vector<double>> columns(names.size());
    bool ended = false;
    while (std::getline(input, line)) {
        ++line_number;
        const std::string where = source + ":" + std::to_string(line_number);

        // Blank lines are accepted only at the end. Inside the data they split
        // sweeps or plots, which a single transient never has.
        if (is_blank(line)) {
            ended = true;
            continue;
        }
        if (ended) throw MeasureError(where + ": data after a blank line");

        std::vector<std::string> words = split_words(line);
        if (words.size() != names.size())
            throw MeasureError(where + ": " + std::to_string(words.size()) + " fields, header has " +
                               std::to_string(names.size()));
        for (std::size_t i = 0; i < words.size(); ++i) {
            double number = 0;
            if (!parse_number(words[i], number))
                throw MeasureError(where + ": cannot read '" + words[i] + "' as a number");
            columns[i].push_back(number);
        }

        const auto& time = columns.front();
        if (time.size() > 1 && !(time.back() > time[time.size() - 2]))
            throw MeasureError(where + ": time does not increase");
    }
    if (input.bad()) throw MeasureError(source + ": read failed");
    if (columns.front().size() < 2) throw MeasureError(source + ": fewer than two rows of data");

    return Waveform(std::move(names), std::move(columns));
}

Waveform read_wrdata_file(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw MeasureError("cannot open '" + path + "'");
    return read_wrdata(file, path);
}

}  // namespace tilesynth
