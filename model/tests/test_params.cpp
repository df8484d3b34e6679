#include <doctest/doctest.h>

#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

#include "tilesynth/model.hpp"

using tilesynth::ParamError;
using tilesynth::Params;

namespace {

const std::string kGood = std::string(TEST_CASES) + "/hand_tt.txt";

std::string read_text(const std::string& path) {
  std::ifstream file(path);
  std::stringstream text;
  text << file.rdbuf();
  return text.str();
}

// The hand-made file with one line replaced (or removed when replacement is empty)
std::string variant(const std::string& name, const std::string& start, const std::string& replacement,
                    bool append = false) {
  std::filesystem::create_directories(TEST_SCRATCH);
  std::string text = read_text(kGood);
  if (append) {
    text += replacement + "\n";
  } else {
    std::size_t at = text.find("\n" + start);
    REQUIRE(at != std::string::npos);
    std::size_t end = text.find('\n', at + 1);
    text.replace(at + 1, end - at, replacement.empty() ? "" : replacement + "\n");
  }
  std::string path = std::string(TEST_SCRATCH) + "/" + name + ".txt";
  std::ofstream(path) << text;
  return path;
}

// Loading must fail naming the entry, in the message and in entry()
void refused(const std::string& path, const std::string& entry, const std::string& words) {
  try {
    Params::load(path);
    FAIL("accepted " << path);
  } catch (const ParamError& error) {
    CHECK(error.entry() == entry);
    std::string message = error.what();
    CHECK_MESSAGE(message.find(entry) != std::string::npos, message);
    CHECK_MESSAGE(message.find(words) != std::string::npos, message);
  }
}

}  // namespace

TEST_SUITE("params") {
  TEST_CASE("the hand-made file loads with its values") {
    Params params = Params::load(kGood);
    CHECK(params.number("lpf_r1_ohm") == 5970);
    CHECK(params.number("lpf_c2_f") == doctest::Approx(2.44e-12).epsilon(1e-12));
    CHECK(params.list("cp_up_ua").size() == 16);
    CHECK(params.list("cp_up_ua")[0] == 199);
    CHECK(params.list("cp_dn_ua")[15] == 498);
    CHECK(params.list("osc_band6_ghz")[1] == 5.9833);
    CHECK_THROWS_AS(params.number("cp_up_ua"), ParamError);
    CHECK_THROWS_AS(params.number("no_such_entry"), ParamError);
  }

  TEST_CASE("a missing entry is named") { refused(variant("missing", "lpf_c3_f", ""), "lpf_c3_f", "missing"); }

  TEST_CASE("a repeated entry is named") {
    refused(variant("repeated", "", "pfd_reset_ps = 170", true), "pfd_reset_ps", "twice");
  }

  TEST_CASE("an unknown entry is named") {
    refused(variant("unknown", "", "lpf_r2_ohm = 5000", true), "lpf_r2_ohm", "not known");
  }

  TEST_CASE("a garbled value is named") {
    refused(variant("garbled", "div_delay_ps", "div_delay_ps = 6OO"), "div_delay_ps", "not a number");
    refused(variant("garbled_tail", "ref_delay_ps", "ref_delay_ps = 150 ps"), "ref_delay_ps", "not a number");
  }

  TEST_CASE("a line without a value is refused") {
    std::string path = variant("no_equals", "cp_leak_na", "cp_leak_na 2");
    CHECK_THROWS_AS(Params::load(path), ParamError);
    refused(variant("empty_value", "cp_leak_na", "cp_leak_na ="), "cp_leak_na", "no value");
  }

  TEST_CASE("a wrong count is named") {
    refused(variant("short_pump", "cp_dn_ua", "cp_dn_ua = 200 220 240"), "cp_dn_ua", "16");
    refused(variant("two_values", "lpf_park_v", "lpf_park_v = 0.6 0.6"), "lpf_park_v", "expected 1");
    refused(variant("short_band", "osc_band9_ghz", "osc_band9_ghz = 5.76 5.80 5.85"), "osc_band9_ghz",
            "osc_vctrl_v");
    refused(variant("few_points", "osc_vctrl_v", "osc_vctrl_v = 0.35 0.8"), "osc_vctrl_v", "4 to 8");
  }

  TEST_CASE("an out-of-range value is named, at either end") {
    refused(variant("high_r3", "lpf_r3_ohm", "lpf_r3_ohm = 25000"), "lpf_r3_ohm", "outside");
    refused(variant("low_c1", "lpf_c1_f", "lpf_c1_f = 5e-12"), "lpf_c1_f", "outside");
    refused(variant("ratio", "divide_ratio", "divide_ratio = 15"), "divide_ratio", "outside");
    refused(variant("pump_low", "cp_dn_ua", "cp_dn_ua = 9 219 239 259 279 299 318 338 358 378 398 418 438 458 477 497"),
            "cp_dn_ua", "outside");
    refused(variant("pump_trim", "cp_up_ua", "cp_up_ua = 199 219 239 259 279 299 318 338 358 378 398 418 438 458 477 1200"),
            "cp_up_ua", "outside");
  }

  TEST_CASE("curves must rise") {
    refused(variant("falling_points", "osc_vctrl_v", "osc_vctrl_v = 0.35 0.65 0.50 0.80"), "osc_vctrl_v", "rise");
    refused(variant("falling_band", "osc_band3_ghz", "osc_band3_ghz = 6.11 6.16 6.15 6.27"), "osc_band3_ghz", "rise");
    refused(variant("window", "vmon_hi_v", "vmon_hi_v = 0.45"), "vmon_hi_v", "above");
  }

  TEST_CASE("the detector curve's entries are checked like the others") {
    refused(variant("no_errors", "pfd_error_ps", ""), "pfd_error_ps", "missing");
    refused(variant("no_charges", "pfd_charge_ps", ""), "pfd_charge_ps", "missing");
    refused(variant("garbled_errors", "pfd_error_ps", "pfd_error_ps = -100 -30 O 30 100"), "pfd_error_ps",
            "not a number");
    refused(variant("garbled_charges", "pfd_charge_ps", "pfd_charge_ps = -100 -30 0 30 1e"), "pfd_charge_ps",
            "not a number");
    refused(variant("wide_errors", "pfd_error_ps", "pfd_error_ps = -2500 -30 0 30 100"), "pfd_error_ps", "outside");
    refused(variant("wide_charges", "pfd_charge_ps", "pfd_charge_ps = -100 -30 0 30 2100"), "pfd_charge_ps",
            "outside");
    refused(variant("few_errors", "pfd_error_ps", "pfd_error_ps = -30 0 30"), "pfd_error_ps", "5 to 32");
    refused(variant("short_charges", "pfd_charge_ps", "pfd_charge_ps = -100 -30 0 30"), "pfd_charge_ps",
            "pfd_error_ps");
    refused(variant("errors_back", "pfd_error_ps", "pfd_error_ps = -100 0 -30 30 100"), "pfd_error_ps", "rise");
    refused(variant("charges_back", "pfd_charge_ps", "pfd_charge_ps = -100 -30 0 40 30"), "pfd_charge_ps",
            "not fall");
    refused(variant("one_side", "pfd_error_ps", "pfd_error_ps = 1 2 3 30 100"), "pfd_error_ps", "both sides");
  }

  TEST_CASE("detector charges may stay level, as across a dead zone") {
    Params params = Params::load(variant("level", "pfd_charge_ps", "pfd_charge_ps = -95 -25 0 0 95"));
    CHECK(params.list("pfd_charge_ps")[3] == 0);
  }

  TEST_CASE("a missing file is refused") {
    CHECK_THROWS_AS(Params::load(std::string(TEST_SCRATCH) + "/none.txt"), ParamError);
  }

  TEST_CASE("a subset load asks only for its own entries, and still checks the rest") {
    std::filesystem::create_directories(TEST_SCRATCH);
    std::string path = std::string(TEST_SCRATCH) + "/subset.txt";
    std::ofstream(path) << "osc_vctrl_v = 0.35 0.5 0.65 0.8\nvmon_lo_v = 0.48\nvmon_hi_v = 0.72\n";
    Params params = Params::load_subset(path, {"osc_vctrl_v", "vmon_lo_v", "vmon_hi_v"});
    CHECK(params.number("vmon_hi_v") == 0.72);
    CHECK_THROWS_AS(Params::load(path), ParamError);
    CHECK_THROWS_AS(Params::load_subset(path, {"osc_vctrl_v", "osc_band0_ghz"}), ParamError);
    std::ofstream(path, std::ios::app) << "lpf_r1_ohm = 50\n";
    CHECK_THROWS_AS(Params::load_subset(path, {"osc_vctrl_v"}), ParamError);
  }
}
