// Runs the built tsmeasure on files and checks what it prints
#include "check.hpp"
#include "signals.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <sys/stat.h>
#include <sys/wait.h>

using namespace signals;

namespace {

std::string tool, cases, scratch;

struct Outcome {
    int status;
    std::string out, err;
};

std::string contents(const std::string& path) {
    std::ifstream file(path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

Outcome run(const std::string& arguments) {
    const std::string out = scratch + "/stdout", err = scratch + "/stderr";
    const std::string command = "'" + tool + "' " + arguments + " >'" + out + "' 2>'" + err + "'";
    const int raw = std::system(command.c_str());
    return {WIFEXITED(raw) ? WEXITSTATUS(raw) : -1, contents(out), contents(err)};
}

// value printed as "name = number", or NaN when the line is missing
double figure(const std::string& out, const std::string& name) {
    std::istringstream lines(out);
    std::string line;
    const std::string prefix = name + " = ";
    while (std::getline(lines, line))
        if (line.rfind(prefix, 0) == 0) return std::strtod(line.c_str() + prefix.size(), nullptr);
    return NAN;
}

int line_count(const std::string& text) {
    int count = 0;
    for (char c : text) count += c == '\n';
    return count;
}

void check_refused(const std::string& arguments) {
    const Outcome outcome = run(arguments);
    if (outcome.status != 1 || !outcome.out.empty() || outcome.err.rfind("error: ", 0) != 0 ||
        line_count(outcome.err) != 1)
        check::fail(__FILE__, __LINE__,
                    "not refused: " + arguments + " (exit " + std::to_string(outcome.status) + ", " +
                        outcome.err + ")");
}

void write_file(const std::string& path, const std::string& text) {
    std::ofstream file(path);
    file << text;
}

// Lock waveforms in wrdata layout: 200 MHz reference, divider 7 ps late
// except one edge 18 ps early, 6 GHz oscillator, UP wider after release,
// 20 mA of supply current.
void write_lock_file(const std::string& path) {
    const double vdd = 1.2, ramp = 20e-12, reference_period = 5e-9;
    const double oscillator_period = reference_period / 30;
    std::vector<double> reference, divider;
    for (int k = 0; k < 13; ++k) {
        reference.push_back(1e-9 + k * reference_period);
        divider.push_back(reference.back() + (k == 6 ? -18e-12 : 7e-12));
    }

    std::ofstream file(path);
    file << " time            v(ref)          v(div)          v(outp)         v(outn)         "
            "v(up)           v(dn)           i(vdd)         \n";
    file.precision(8);
    file << std::scientific;
    for (double t : time_axis(0, reference.back() + 3e-9, oscillator_period / 50)) {
        const double phase = 2 * pi * (t - reference.front()) / oscillator_period - pi;
        const double up = logic_pulse(t, reference[1] + 30e-12, 150e-12, ramp, vdd);
        const double down = logic_pulse(t, reference[1] + 60e-12, 60e-12, ramp, vdd);
        file << ' ' << t << ' ' << logic_level(t, reference, 2.5e-9, ramp, vdd) << ' '
             << logic_level(t, divider, 2.5e-9, ramp, vdd) << ' ' << 0.9 + 0.2 * std::sin(phase)
             << ' ' << 0.9 - 0.2 * std::sin(phase) << ' ' << up << ' ' << down << ' ' << -20e-3
             << " \n";
    }
}

void test_case_file() {
    const std::string file = "--file '" + cases + "/clock.txt'";

    const Outcome freq = run("freq " + file + " --signal 'v(outp)' --signaln 'v(outn)'");
    CHECK(freq.status == 0);
    CHECK(freq.err.empty());
    CHECK(line_count(freq.out) == 2);
    CHECK_NEAR(figure(freq.out, "freq_ghz"), 6.0, 0.006);
    CHECK(figure(freq.out, "cycles") == 5);

    const Outcome single = run("freq " + file + " --signal 'v(outp)' --level 0.9 --from 0.2e-9");
    CHECK(single.status == 0);
    CHECK_NEAR(figure(single.out, "freq_ghz"), 6.0, 0.006);
    CHECK(figure(single.out, "cycles") == 4);

    const Outcome full = run("pulses " + file +
                             " --outp 'v(outp)' --outn 'v(outn)' --half 'v(half)' --period 166.667e-12"
                             " --vdd 1.2");
    CHECK(full.status == 0);
    CHECK(line_count(full.out) == 2);
    CHECK_NEAR(figure(full.out, "min_pulse_pct"), 50.0, 0.5);
    CHECK(figure(full.out, "pulses") == 11);
}

void test_lock_file() {
    const std::string path = scratch + "/lock.txt";
    write_lock_file(path);
    const std::string common = "lock --file '" + path +
                               "' --ref 'v(ref)' --div 'v(div)' --osc 'v(outp)' --oscn 'v(outn)'"
                               " --up 'v(up)' --dn 'v(dn)' --supply 'i(vdd)' --vdd 1.2 --ratio 30"
                               " --cycles 10 --release 3e-9";

    const Outcome up = run(common + " --expect up");
    CHECK(up.status == 0);
    CHECK(line_count(up.out) == 4);
    CHECK_NEAR(figure(up.out, "lock_error_ps"), 18.0, 0.05);
    CHECK(figure(up.out, "count_error") == 0);
    CHECK(figure(up.out, "correction_sign") == 1);
    CHECK_NEAR(figure(up.out, "power_mw"), 24.0, 0.01);

    const Outcome down = run(common + " --expect dn");
    CHECK(down.status == 0);
    CHECK(figure(down.out, "correction_sign") == -1);

    // a wrong ratio, and one side alone, which is judged at vdd/2 and never crosses it
    const std::string base = common.substr(0, common.find("--ratio"));
    const Outcome off_by_one = run(base + "--ratio 31 --cycles 10 --release 3e-9 --expect up");
    CHECK(off_by_one.status == 0);
    CHECK(figure(off_by_one.out, "count_error") == 1);
    const std::string single_ended = "lock --file '" + path +
                                     "' --ref 'v(ref)' --div 'v(div)' --osc 'v(outp)' --up 'v(up)'"
                                     " --dn 'v(dn)' --supply 'i(vdd)' --vdd 1.2 --ratio 30"
                                     " --cycles 10 --release 3e-9 --expect up";
    CHECK(figure(run(single_ended).out, "count_error") == 30);

    // a behavioural oscillator: no oscillator column and no count
    const std::string no_oscillator = "lock --file '" + path +
                                      "' --ref 'v(ref)' --div 'v(div)' --up 'v(up)' --dn 'v(dn)'"
                                      " --supply 'i(vdd)' --vdd 1.2 --cycles 10 --release 3e-9"
                                      " --expect up";
    const Outcome alone = run(no_oscillator);
    CHECK(alone.status == 0);
    CHECK(line_count(alone.out) == 3);
    CHECK(alone.out.find("count_error") == std::string::npos);
    CHECK_NEAR(figure(alone.out, "lock_error_ps"), 18.0, 0.05);
    CHECK(figure(alone.out, "correction_sign") == 1);
    check_refused(no_oscillator + " --ratio 30");
    check_refused(no_oscillator + " --oscn 'v(outn)'");

    check_refused(common + " --expect both");
    check_refused(common);
    check_refused(common + " --expect up --cycles 12");
    check_refused(common + " --expect up --cycles 13");
    check_refused(common + " --expect up --release 70e-9");
    check_refused(common.substr(0, common.find("--supply")) +
                  "--supply 'v(up)' --vdd 1.2 --ratio 30 --cycles 10 --release 3e-9 --expect up");
}

// The lock file's divider runs 7 ps late but 18 ps early at edge 6, so the
// offsets after a release at 3 ns start at edge 1.
void test_response_files() {
    const std::string path = scratch + "/step.txt";
    write_lock_file(path);
    const std::string response = scratch + "/transistor.txt";
    const Outcome offsets = run("offsets --file '" + path + "' --ref 'v(ref)' --div 'v(div)' --vdd 1.2"
                                " --release 3e-9 --cycles 8 --out '" + response + "'");
    CHECK(offsets.status == 0);
    CHECK_NEAR(figure(offsets.out, "step_ps"), 7.0, 0.05);
    CHECK(figure(offsets.out, "cycles") == 8);
    const std::string written = contents(response);
    CHECK(line_count(written) == 8);
    CHECK(written.find("5 -18.0") != std::string::npos);

    const std::string model = scratch + "/model.txt";
    write_file(model, "0 7\n1 7\n2 7\n3 7\n4 7\n5 -16\n6 9\n");
    const Outcome compared = run("compare --model '" + model + "' --reference '" + response + "' --step 20");
    CHECK(compared.status == 0);
    CHECK_NEAR(figure(compared.out, "model_error_pct"), 10.0, 0.05);
    CHECK(figure(compared.out, "compared_cycles") == 7);
    CHECK(figure(compared.out, "worst_cycle") == 5);

    const std::string garbled = scratch + "/garbled_response.txt";
    write_file(garbled, "0 7\n1 seven\n");
    check_refused("compare --model '" + garbled + "' --reference '" + response + "' --step 20");
    check_refused("compare --model '" + model + "' --reference '" + response + "' --step 0");
    check_refused("compare --model '" + model + "' --reference '" + scratch + "/none.txt' --step 20");
    check_refused("offsets --file '" + path + "' --ref 'v(ref)' --div 'v(div)' --vdd 1.2"
                  " --release 3e-9 --cycles 12 --out '" + response + "'");
    check_refused("offsets --file '" + path + "' --ref 'v(ref)' --div 'v(div)' --vdd 1.2"
                  " --release 3e-9 --cycles 8 --out '" + scratch + "/no/such/folder.txt'");
}

// ripple.txt: 300 uV at 200 MHz and 50 uV at 400 MHz on 0.55 V, rising 1 mV/us
void test_spur_file() {
    const std::string file = "--file '" + cases + "/ripple.txt' --signal 'v(vctrl)'";
    const std::string common = "spur " + file + " --fref 200e6 --gain 350e6";

    const Outcome spur = run(common + " --from 5e-9 --periods 4");
    CHECK(spur.status == 0);
    CHECK(spur.err.empty());
    CHECK(line_count(spur.out) == 8);
    CHECK_NEAR(figure(spur.out, "ref_spur_dbc"), 20 * std::log10(350e6 * 300e-6 / 4e8), 0.02);
    CHECK_NEAR(figure(spur.out, "ripple_uv"), 300, 0.3);
    CHECK_NEAR(figure(spur.out, "harmonic2_uv"), 50, 0.1);
    CHECK_NEAR(figure(spur.out, "harmonic2_dbc"), 20 * std::log10(350e6 * 50e-6 / 8e8), 0.02);
    CHECK(figure(spur.out, "harmonic3_uv") < 0.1);
    CHECK_NEAR(figure(spur.out, "drift_mv_us"), 1.0, 0.01);
    CHECK(figure(spur.out, "periods") == 4);

    // two harmonics, another window
    const Outcome two = run(common + " --from 12e-9 --periods 3 --harmonics 2");
    CHECK(two.status == 0);
    CHECK(line_count(two.out) == 6);
    CHECK_NEAR(figure(two.out, "ripple_uv"), 300, 0.3);

    // Read at 100 MHz the file has nothing at fref, only harmonics, and the tool refuses it.
    check_refused("spur " + file + " --fref 100e6 --gain 350e6 --from 5e-9 --periods 2 --harmonics 4");

    check_refused(common + " --from 5e-9");
    check_refused(common + " --from 20e-9 --periods 4");
    check_refused(common + " --from 5e-9 --periods 0");
    check_refused(common + " --from 5e-9 --periods 4 --harmonics 0");
    check_refused("spur " + file + " --fref 200M --gain 350e6 --from 5e-9 --periods 4");
    check_refused("spur " + file + " --fref 200e6 --gain -350e6 --from 5e-9 --periods 4");
    check_refused("spur --file '" + cases + "/ripple.txt' --signal 'v(vc)' --fref 200e6 --gain 350e6"
                  " --from 5e-9 --periods 4");
    check_refused("spur --file '" + scratch + "/missing.txt' --signal 'v(vctrl)' --fref 200e6"
                  " --gain 350e6 --from 5e-9 --periods 4");

    // a garbled row and a file cut short
    const std::string good = contents(cases + "/ripple.txt");
    const std::size_t middle = good.find('\n', good.size() / 2) + 1;
    const std::string garbled = scratch + "/ripple_garbled.txt";
    write_file(garbled, good.substr(0, middle) + " 1.5e-8 0.55 0.1\n" + good.substr(middle));
    check_refused("spur --file '" + garbled + "' --signal 'v(vctrl)' --fref 200e6 --gain 350e6"
                  " --from 5e-9 --periods 4");
    const std::string cut = scratch + "/ripple_cut.txt";
    write_file(cut, good.substr(0, middle));
    check_refused("spur --file '" + cut + "' --signal 'v(vctrl)' --fref 200e6 --gain 350e6"
                  " --from 5e-9 --periods 4");
}

void test_refusals() {
    const std::string file = "--file '" + cases + "/clock.txt'";

    check_refused("");
    check_refused("frequency " + file + " --signal 'v(outp)'");
    check_refused("freq --file '" + scratch + "/missing.txt' --signal 'v(outp)'");
    check_refused("freq " + file + " --signal 'v(outq)'");
    check_refused("freq " + file);
    check_refused("freq " + file + " --signal 'v(outp)' --bogus 1");
    check_refused("freq " + file + " --signal 'v(outp)' --signal 'v(outn)'");
    check_refused("freq " + file + " --signal");
    check_refused("freq " + file + " --signal 'v(outp)' --from 0.9e-9");
    check_refused("freq " + file + " --signal 'v(outp)' --to 2e-9");
    check_refused("freq " + file + " --signal 'v(outp)' --level 2");
    check_refused("freq " + file + " --signal 'v(outp)' --level one");
    check_refused("pulses " + file + " --outp 'v(outp)' --outn 'v(outn)' --half 'v(half)' --vdd 1.2");

    // A SPICE suffix would otherwise be read as seconds.
    check_refused("pulses " + file +
                  " --outp 'v(outp)' --outn 'v(outn)' --half 'v(half)' --period 166.667p --vdd 1.2");

    // damaged copies of a good file
    const std::string good = contents(cases + "/clock.txt");
    const std::string header = good.substr(0, good.find('\n') + 1);
    const std::string rows = good.substr(header.size());
    const std::string first_row = rows.substr(0, rows.find('\n') + 1);
    const std::string rest = rows.substr(first_row.size());

    const std::vector<std::pair<std::string, std::string>> damaged{
        {"empty", ""},
        {"header_only", header},
        {"no_header", rows},
        {"garbled", header + first_row + "garbage\n" + rest},
        {"short_row", header + first_row + " 1e-9 0.5\n" + rest},
        {"backwards", header + rest + first_row},
    };
    for (const auto& [name, text] : damaged) {
        const std::string path = scratch + "/" + name + ".txt";
        write_file(path, text);
        check_refused("freq --file '" + path + "' --signal 'v(outp)' --signaln 'v(outn)'");
    }
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 4) {
        std::printf("usage: tool_tests TSMEASURE CASES SCRATCH\n");
        return 1;
    }
    tool = argv[1];
    cases = argv[2];
    scratch = argv[3];
    mkdir(scratch.c_str(), 0755);

    test_case_file();
    test_lock_file();
    test_response_files();
    test_spur_file();
    test_refusals();
    std::printf("tool: %d failure(s)\n", check::failures);
    return check::failures == 0 ? 0 : 1;
}
