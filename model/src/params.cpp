// Reader of the model's parameter file
#include "tilesynth/model.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

namespace tilesynth {
namespace {

struct Entry {
  std::string name;
  int count_min;  // 0 for one value at each point of the list named in per
  int count_max;
  double low;
  double high;
  std::string per = "osc_vctrl_v";
};

const int kBands = 16;

std::vector<Entry> entries() {
  std::vector<Entry> table = {
      {"vdd_v", 1, 1, 1.0, 1.4},
      {"temp_c", 1, 1, -50, 150},
      {"divide_ratio", 1, 1, 30, 30},
      {"osc_vctrl_v", 4, 8, 0, 1.4},
      {"cp_up_ua", 16, 16, 10, 1000},
      {"cp_dn_ua", 16, 16, 10, 1000},
      {"cp_leak_na", 1, 1, -1000, 1000},
      {"cp_offset_ps", 1, 1, -100, 100},
      {"pfd_reset_ps", 1, 1, 50, 500},
      {"pfd_dead_zone_ps", 1, 1, 0, 100},
      {"pfd_hit_lead_ps", 1, 1, 20, 500},
      {"pfd_hit_lag_ps", 1, 1, 20, 500},
      {"pfd_guard_ns", 1, 1, 0.2, 5},
      {"pfd_error_ps", 5, 32, -2000, 2000},
      {"pfd_charge_ps", 0, 0, -2000, 2000, "pfd_error_ps"},
      {"div_delay_ps", 1, 1, 0, 2000},
      {"ref_delay_ps", 1, 1, 0, 2000},
      {"lpf_r1_ohm", 1, 1, 1e3, 2e4},
      {"lpf_r3_ohm", 1, 1, 1e3, 2e4},
      {"lpf_c1_f", 1, 1, 1e-11, 2e-10},
      {"lpf_c2_f", 1, 1, 5e-13, 1e-11},
      {"lpf_c3_f", 1, 1, 1e-13, 3e-12},
      {"lpf_park_ohm", 1, 1, 10, 1e5},
      {"lpf_park_v", 1, 1, 0.3, 0.9},
      {"lpf_leak_na", 1, 1, -1000, 1000},
      {"vmon_lo_v", 1, 1, 0.2, 0.8},
      {"vmon_hi_v", 1, 1, 0.3, 1.0},
      {"bias_startup_ns", 1, 1, 10, 1000},
      {"out_gate_ns", 1, 1, 0.1, 100},
      {"noise_ref_white_rad2_hz", 1, 1, 0, 1e-6},
      {"noise_ref_flicker_rad2", 1, 1, 0, 1e-6},
      {"noise_div_white_rad2_hz", 1, 1, 0, 1e-6},
      {"noise_div_flicker_rad2", 1, 1, 0, 1e-6},
      {"noise_cp_white_a2_hz", 1, 1, 0, 1e-15},
      {"noise_cp_flicker_a2", 1, 1, 0, 1e-12},
      {"noise_bias_cp_white_a2_hz", 1, 1, 0, 1e-15},
      {"noise_bias_cp_flicker_a2", 1, 1, 0, 1e-12},
      {"noise_vco_f2_rad2hz", 1, 1, 0, 1e6},
      {"noise_vco_f3_rad2hz2", 1, 1, 0, 1e10},
      {"noise_bias_vco_f2_rad2hz", 1, 1, 0, 1e6},
      {"noise_bias_vco_f3_rad2hz2", 1, 1, 0, 1e10},
  };
  for (int band = 0; band < kBands; ++band)
    table.push_back({"osc_band" + std::to_string(band) + "_ghz", 0, 0, 3, 9});
  return table;
}

std::string trim(const std::string& text) {
  const char* space = " \t\r\n";
  std::size_t first = text.find_first_not_of(space);
  if (first == std::string::npos) return "";
  std::size_t last = text.find_last_not_of(space);
  return text.substr(first, last - first + 1);
}

bool valid_name(const std::string& name) {
  if (name.empty()) return false;
  for (char c : name)
    if (!((c >= 'a' && c <= 'z') || (c >= '0' && c <= '9') || c == '_')) return false;
  return true;
}

[[noreturn]] void fail(const std::string& where, const std::string& entry, const std::string& what) {
  throw ParamError(entry, where + ": " + what);
}

std::string format(double value) {
  std::ostringstream out;
  out << value;
  return out.str();
}

void read(const std::string& path, const std::vector<std::string>* required,
          std::map<std::string, std::vector<double>>& values) {
  std::ifstream file(path);
  if (!file) throw ParamError("", path + ": cannot open the parameter file");

  std::map<std::string, Entry> known;
  for (const Entry& entry : entries()) known[entry.name] = entry;
  std::map<std::string, int> line_of;

  // lines
  std::string line;
  int number = 0;
  while (std::getline(file, line)) {
    ++number;
    std::string text = trim(line);
    if (text.empty() || text[0] == '#') continue;
    std::string where = path + ":" + std::to_string(number);

    std::size_t equals = text.find('=');
    if (equals == std::string::npos)
      fail(where, "", "line '" + text + "' is not of the form name = value");
    std::string name = trim(text.substr(0, equals));
    if (!valid_name(name)) fail(where, name, "'" + name + "' is not an entry name");
    if (!known.count(name)) fail(where, name, "entry '" + name + "' is not known");
    if (line_of.count(name))
      fail(where, name, "entry '" + name + "' appears twice (first on line " +
                            std::to_string(line_of[name]) + ")");
    line_of[name] = number;

    std::istringstream words(text.substr(equals + 1));
    std::vector<double> list;
    std::string word;
    while (words >> word) {
      errno = 0;
      char* end = nullptr;
      double value = std::strtod(word.c_str(), &end);
      if (end == word.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        fail(where, name, "entry '" + name + "': '" + word + "' is not a number");
      list.push_back(value);
    }
    if (list.empty()) fail(where, name, "entry '" + name + "' has no value");
    values[name] = list;
  }

  // presence
  std::set<std::string> wanted;
  if (required) {
    wanted.insert(required->begin(), required->end());
  } else {
    for (const auto& item : known) wanted.insert(item.first);
  }
  for (const std::string& name : wanted) {
    if (!known.count(name)) throw std::logic_error("no parameter named " + name);
    if (!values.count(name)) fail(path, name, "entry '" + name + "' is missing");
  }

  // counts and ranges, the lists that others are counted against first
  std::vector<std::string> order;
  for (const char* first : {"osc_vctrl_v", "pfd_error_ps"})
    if (values.count(first)) order.push_back(first);
  for (const auto& item : values)
    if (item.first != "osc_vctrl_v" && item.first != "pfd_error_ps") order.push_back(item.first);
  for (const std::string& name : order) {
    const auto& item = *values.find(name);
    const Entry& entry = known[item.first];
    const std::vector<double>& list = item.second;
    std::string where = path + ":" + std::to_string(line_of[item.first]);
    int count = static_cast<int>(list.size());
    if (entry.count_min == 0) {
      if (!values.count(entry.per))
        fail(where, entry.per, "entry '" + item.first + "' needs entry '" + entry.per + "', which is missing");
      int points = static_cast<int>(values[entry.per].size());
      if (count != points)
        fail(where, item.first, "entry '" + item.first + "' has " + std::to_string(count) +
                                    " values, one for each of the " + std::to_string(points) +
                                    " points of " + entry.per);
    } else if (count < entry.count_min || count > entry.count_max) {
      std::string expected = entry.count_min == entry.count_max
                                 ? std::to_string(entry.count_min)
                                 : std::to_string(entry.count_min) + " to " + std::to_string(entry.count_max);
      fail(where, item.first, "entry '" + item.first + "' has " + std::to_string(count) +
                                  " values, expected " + expected);
    }
    for (double value : list)
      if (value < entry.low || value > entry.high)
        fail(where, item.first, "entry '" + item.first + "' value " + format(value) +
                                    " lies outside " + format(entry.low) + " to " + format(entry.high));

    // Point lists and band curves rise. The detector's charges may stay level across a dead zone.
    bool rising = item.first == "osc_vctrl_v" || item.first == "pfd_error_ps" ||
                  (entry.count_min == 0 && entry.per == "osc_vctrl_v");
    bool level_allowed = item.first == "pfd_charge_ps";
    for (std::size_t k = 1; k < list.size(); ++k) {
      if (level_allowed && list[k] < list[k - 1])
        fail(where, item.first, "entry '" + item.first + "' must not fall from point to point");
      if (rising && !(list[k] > list[k - 1]))
        fail(where, item.first, "entry '" + item.first + "' must rise from point to point");
    }
  }
  if (values.count("pfd_error_ps") && !(values["pfd_error_ps"].front() < 0 && values["pfd_error_ps"].back() > 0))
    fail(path + ":" + std::to_string(line_of["pfd_error_ps"]), "pfd_error_ps",
         "entry 'pfd_error_ps' needs points on both sides of zero");
  if (values.count("vmon_lo_v") && values.count("vmon_hi_v") &&
      !(values["vmon_lo_v"][0] < values["vmon_hi_v"][0]))
    fail(path + ":" + std::to_string(line_of["vmon_hi_v"]), "vmon_hi_v",
         "entry 'vmon_hi_v' must lie above vmon_lo_v");
}

}  // namespace

Params Params::load(const std::string& path) {
  Params params;
  read(path, nullptr, params.values_);
  params.path_ = path;
  return params;
}

Params Params::load_subset(const std::string& path, const std::vector<std::string>& required) {
  Params params;
  read(path, &required, params.values_);
  params.path_ = path;
  return params;
}

double Params::number(const std::string& name) const {
  const std::vector<double>& values = list(name);
  if (values.size() != 1)
    throw ParamError(name, path_ + ": entry '" + name + "' holds a list, not one value");
  return values[0];
}

const std::vector<double>& Params::list(const std::string& name) const {
  auto found = values_.find(name);
  if (found == values_.end()) throw ParamError(name, path_ + ": entry '" + name + "' is missing");
  return found->second;
}

}  // namespace tilesynth
