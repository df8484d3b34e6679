// Library tests on synthetic signals with known answers
#include "check.hpp"
#include "signals.hpp"
#include "tilesynth/measure.hpp"

#include <sstream>

using namespace tilesynth;
using namespace signals;

namespace {

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;
constexpr double vdd = 1.2;

Waveform parse(const std::string& text) {
    std::istringstream stream(text);
    return read_wrdata(stream, "test");
}

// reader

check::Register reader("reader", [] {
    const std::string header = " time            v(a)            i(vdd)         \n";
    const Waveform good = parse(header +
                                " 0.00000000e+00  1.00000000e+00 -2.00000000e-03 \n"
                                " 1.00000000e-12  5.00000000e-01 -3.00000000e-03 \n"
                                " 2.50000000e-12 -2.50000000e-01 -4.00000000e-03 \n");
    CHECK(good.rows() == 3);
    CHECK(good.names().size() == 3);
    CHECK_NEAR(good.time()[2], 2.5e-12, 1e-24);
    CHECK_NEAR(good.column("v(a)")[1], 0.5, 1e-15);
    CHECK_NEAR(good.column("i(vdd)")[2], -4e-3, 1e-15);
    CHECK_NEAR(good.difference("v(a)", "i(vdd)")[0], 1.002, 1e-12);
    CHECK_THROWS(good.column("v(b)"));
    CHECK_THROWS(good.column("v(A)"));

    // subnormal values are numbers, an overflow is not
    CHECK_NEAR(parse(header + " 0 1 2\n 1e-12 -8.7e-309 2\n").column("v(a)")[1], 0.0, 1e-300);
    CHECK_THROWS(parse(header + " 0 1 2\n 1e-12 1e999 2\n"));

    // trailing blank lines are harmless
    CHECK(parse(header + " 0 1 2\n 1e-12 1 2\n\n\n").rows() == 2);

    CHECK_THROWS(parse(""));
    CHECK_THROWS(parse(header));
    CHECK_THROWS(parse(header + " 0 1 2\n"));
    CHECK_THROWS(parse(" v(a) time\n 0 1\n 1 2\n"));
    CHECK_THROWS(parse(" 0 1 2\n 1e-12 1 2\n"));
    CHECK_THROWS(parse(" time v(a) time v(b)\n 0 1 0 2\n 1 1 1 2\n"));
    CHECK_THROWS(parse(header + " 0 1 2\n 1e-12 1x 2\n"));
    CHECK_THROWS(parse(header + " 0 1 2\n 1e-12 1\n"));
    CHECK_THROWS(parse(header + " 0 1 2\n 1e-12 1 2 3\n"));
    CHECK_THROWS(parse(header + " 0 1 2\n 1e-12 nan 2\n"));
    CHECK_THROWS(parse(header + " 0 1 2\n 1e-12 1 inf\n"));
    CHECK_THROWS(parse(header + " 0 1 2\n 2e-12 1 2\n 1e-12 1 2\n"));
    CHECK_THROWS(parse(header + " 0 1 2\n 1e-12 1 2\n 1e-12 1 2\n"));
    CHECK_THROWS(parse(header + " 0 1 2\n\n 1e-12 1 2\n"));
    CHECK_THROWS(parse(header + " 0 1 2\n Index time\n"));
    CHECK_THROWS(read_wrdata_file("/nonexistent/tilesynth/wave.txt"));
});

// edges

check::Register edges("edges", [] {
    const double period = 1 * ns, phase = 0.3;
    const auto time = time_axis(0, 3 * ns, period / 64);
    const auto wave = sampled(time, [&](double t) { return std::sin(2 * pi * t / period + phase); });

    const auto rising = crossings(time, wave, 0, Edge::rising);
    const auto falling = crossings(time, wave, 0, Edge::falling);
    const auto either = crossings(time, wave, 0, Edge::either);
    CHECK(rising.size() == 3);
    CHECK(falling.size() == 3);
    CHECK(either.size() == 6);
    CHECK_NEAR(rising.at(0), (1 - phase / (2 * pi)) * period, 0.5 * ps);
    CHECK_NEAR(falling.at(0), (0.5 - phase / (2 * pi)) * period, 0.5 * ps);
    CHECK_NEAR(either.at(1), rising.at(0), 1e-18);

    // level crossings of a ramp, and a touch from below counts once each way
    const std::vector<double> ramp_time{0, 1, 2, 3};
    CHECK_NEAR(crossings(ramp_time, {0, 1, 2, 3}, 0.3, Edge::rising).at(0), 0.3, 1e-12);
    CHECK(crossings(ramp_time, {0, 1, 0, -1}, 1, Edge::rising).size() == 1);
    CHECK(crossings(ramp_time, {0, 1, 0, -1}, 1, Edge::falling).size() == 1);

    CHECK_NEAR(value_at(ramp_time, {0, 2, 4, 6}, 2.25), 4.5, 1e-12);
    CHECK_THROWS(value_at(ramp_time, {0, 2, 4, 6}, 3.5));

    // time above half supply of a 150 ps pulse, and a window that cuts it
    const auto pulse_time = time_axis(0, 1 * ns, 2 * ps);
    const auto pulse = sampled(pulse_time,
                               [](double t) { return logic_pulse(t, 300 * ps, 150 * ps, 20 * ps, vdd); });
    CHECK_NEAR(time_above(pulse_time, pulse, 0.5 * vdd, 0, 1 * ns), 150 * ps, 0.01 * ps);
    CHECK_NEAR(time_above(pulse_time, pulse, 0.5 * vdd, 400 * ps, 1 * ns), 50 * ps, 0.01 * ps);
    CHECK_THROWS(time_above(pulse_time, pulse, 0.5 * vdd, 0, 2 * ns));

    CHECK_NEAR(mean_value(ramp_time, {0, 2, 4, 6}, 1, 3), 4, 1e-12);
    CHECK_NEAR(mean_value(ramp_time, {0, 2, 4, 6}, 0.5, 1.5), 2, 1e-12);
    CHECK_THROWS(mean_value(ramp_time, {0, 2, 4, 6}, 2, 1));
});

// frequency

check::Register frequency_group("frequency", [] {
    const double f = 6e9, period = 1 / f, phase = 0.3;
    const auto time = time_axis(0, 2 * ns, period / 50);
    const auto sine = sampled(time, [&](double t) { return std::sin(2 * pi * f * t + phase); });

    const auto whole = frequency(time, sine, 0, time.front(), time.back());
    CHECK_NEAR(whole.hertz, 6e9, 6e6);
    CHECK(whole.cycles == 11);

    // this window holds two rising and three falling crossings
    const auto short_window = frequency(time, sine, 0, 0, 0.45 * ns);
    CHECK_NEAR(short_window.hertz, 6e9, 6e6);
    CHECK(short_window.cycles == 1);

    // differential pair and a single side through its common mode
    const auto outp = sampled(time, [&](double t) { return 0.9 + 0.25 * std::sin(2 * pi * f * t + phase); });
    const auto outn = sampled(time, [&](double t) { return 0.9 - 0.25 * std::sin(2 * pi * f * t + phase); });
    const Waveform pair({"time", "outp", "outn"}, {time, outp, outn});
    CHECK_NEAR(frequency(time, pair.difference("outp", "outn"), 0, 0, time.back()).hertz, 6e9, 6e6);
    CHECK_NEAR(frequency(time, outp, 0.9, 0, time.back()).hertz, 6e9, 6e6);
    CHECK_THROWS(frequency(time, outp, 0, 0, time.back()));

    // 3 GHz up to 1 ns, then 6 GHz with continuous phase
    const auto step_time = time_axis(0, 3 * ns, period / 50);
    const auto stepped = sampled(step_time, [&](double t) {
        const double cycles = t < 1 * ns ? 3e9 * t : 3.0 + 6e9 * (t - 1 * ns);
        return std::sin(2 * pi * cycles + phase);
    });
    CHECK_NEAR(frequency(step_time, stepped, 0, 1.1 * ns, step_time.back()).hertz, 6e9, 6e6);
    CHECK_NEAR(frequency(step_time, stepped, 0, 0, 0.95 * ns).hertz, 3e9, 3e6);

    // too few edges, or a window outside the data
    CHECK_THROWS(frequency(time, sine, 0, 0.5 * ns, 0.6 * ns));
    CHECK_THROWS(frequency(time, sampled(time, [](double) { return 0.4; }), 0, 0, time.back()));
    CHECK_THROWS(frequency(time, sine, 0, 0, 3 * ns));
    CHECK_THROWS(frequency(time, sine, 0, 1 * ns, 0.5 * ns));
});

// lock

std::vector<double> reference_edges(int count) {
    std::vector<double> edges;
    for (int k = 0; k < count; ++k) edges.push_back(1 * ns + k * 5 * ns);
    return edges;
}

std::vector<double> shifted(const std::vector<double>& edges, const std::vector<double>& offsets) {
    std::vector<double> result;
    for (std::size_t k = 0; k < edges.size(); ++k) result.push_back(edges[k] + offsets[k] * ps);
    return result;
}

// divider edges after the given oscillator counts, oscillator edges between them
struct Counted {
    std::vector<double> divider;
    std::vector<double> oscillator;
};

Counted counted(const std::vector<int>& counts) {
    const double period = 1 / 6e9;
    Counted result;
    int total = 0;
    result.divider.push_back(0.6 * period);
    for (int count : counts) {
        total += count;
        result.divider.push_back((total + 0.6) * period);
    }
    for (int m = 0; m <= total + 1; ++m) result.oscillator.push_back((m + 0.25) * period);
    return result;
}

int count_of(std::vector<int> counts) {
    const Counted edges = counted(counts);
    return count_error(edges.divider, edges.oscillator, 30, 10);
}

check::Register lock("lock", [] {
    // lock error: largest magnitude, not the last or the largest signed
    const auto reference = reference_edges(12);
    const double start = 0, stop = 60 * ns;
    CHECK_NEAR(lock_error(reference, shifted(reference, {400, 0, 3, -7, 12, -25, 4, 6, -2, 9, 1, 5}), 10,
                          start, stop),
               25 * ps, 0.001 * ps);
    CHECK_NEAR(lock_error(reference, shifted(reference, {400, 0, 5, 1, 9, -2, 6, 4, -25, 12, -7, 3}), 10,
                          start, stop),
               25 * ps, 0.001 * ps);
    CHECK_NEAR(lock_error(reference, shifted(reference, {400, 0, -20, 3, 24, -2, 6, 4, 2, 12, -7, 3}), 10,
                          start, stop),
               24 * ps, 0.001 * ps);
    CHECK_NEAR(lock_error(reference, shifted(reference, {0, 0, 3, 2, 4, -2, 6, 4, 2, 12, -7, -20}), 10,
                          start, stop),
               20 * ps, 0.001 * ps);

    // a run that stops just after the last reference edge, or too few edges
    CHECK_THROWS(lock_error(reference, reference, 10, start, reference.back() + 100 * ps));
    CHECK_THROWS(lock_error(reference, reference, 12, start, stop));
    CHECK_THROWS(lock_error(reference, {}, 10, start, stop));

    // count error: 31 or 29 anywhere among 30s, the worst of two departures
    CHECK(count_of({35, 35, 30, 30, 30, 30, 30, 30, 30, 30, 30, 30}) == 0);
    CHECK(count_of({35, 31, 30, 30, 30, 30, 30, 30, 30, 30, 30}) == 1);
    CHECK(count_of({35, 30, 30, 30, 30, 30, 30, 30, 30, 30, 31}) == 1);
    CHECK(count_of({35, 30, 30, 30, 30, 29, 30, 30, 30, 30, 30}) == 1);
    CHECK(count_of({35, 32, 30, 30, 30, 30, 29, 30, 30, 30, 30}) == 2);
    CHECK(count_of({35, 29, 30, 30, 30, 30, 30, 30, 30, 30, 32}) == 2);
    CHECK(count_of({15, 15, 15, 15, 15, 15, 15, 15, 15, 15}) == 15);
    CHECK_THROWS(count_of({30, 30, 30, 30, 30, 30, 30, 30, 30}));

    // the whole set on waveforms: 200 MHz reference, 6 GHz oscillator
    const double reference_period = 5 * ns, oscillator_period = reference_period / 30;
    const double release = 3 * ns, ramp = 20 * ps;
    const std::vector<double> offsets{400, 0, 3, -7, 12, -25, 4, 6, -2, 9, 1, 5};
    const auto divider = shifted(reference, offsets);

    LockInputs inputs;
    inputs.time = time_axis(0, reference.back() + 3 * ns, oscillator_period / 50);
    const auto& time = inputs.time;
    inputs.reference = sampled(time, [&](double t) { return logic_level(t, reference, 2.5 * ns, ramp, vdd); });
    // The divider's slower edges make its offsets depend on the threshold.
    inputs.divider = sampled(time, [&](double t) { return logic_level(t, divider, 2.5 * ns, 2 * ramp, vdd); });
    inputs.oscillator = sampled(time, [&](double t) {
        return 0.3 * std::sin(2 * pi * (t - reference.front()) / oscillator_period - pi);
    });

    // Before release DN is the wider pulse, at the first edge after it UP.
    inputs.up = sampled(time, [&](double t) {
        return logic_pulse(t, reference[0] + 30 * ps, 50 * ps, ramp, vdd) +
               logic_pulse(t, reference[1] + 30 * ps, 150 * ps, ramp, vdd);
    });
    inputs.down = sampled(time, [&](double t) {
        return logic_pulse(t, reference[0] + 30 * ps, 200 * ps, ramp, vdd) +
               logic_pulse(t, reference[1] + 130 * ps, 50 * ps, ramp, vdd);
    });

    // 50 mA until the window opens at the second edge, then 10 mA with ripple
    inputs.supply_current = sampled(time, [&](double t) {
        if (t < reference[1] - 0.5 * ns) return -50e-3;
        return -10e-3 - 4e-3 * std::sin(2 * pi * 2 * (t - reference[1]) / reference_period);
    });
    inputs.vdd = vdd;
    inputs.ratio = 30;
    inputs.cycles = 10;
    inputs.release = release;
    inputs.expected = Pump::up;

    const LockResult locked = lock_figures(inputs);
    CHECK_NEAR(locked.lock_error_seconds, 25 * ps, 0.01 * ps);
    CHECK(locked.count_error == 0);
    CHECK(locked.correction_sign == 1);
    CHECK_NEAR(locked.power_watts, 12e-3, 12e-6);

    LockInputs expect_down = inputs;
    expect_down.expected = Pump::down;
    CHECK(lock_figures(expect_down).correction_sign == -1);

    LockInputs down_wider = inputs;
    std::swap(down_wider.up, down_wider.down);
    CHECK(lock_figures(down_wider).correction_sign == -1);
    down_wider.expected = Pump::down;
    CHECK(lock_figures(down_wider).correction_sign == 1);

    // A partial UP pulse is judged by its time above half supply.
    LockInputs partial = inputs;
    partial.up = sampled(time, [&](double t) {
        return logic_pulse(t, reference[1] + 30 * ps, 150 * ps, ramp, 0.7 * vdd);
    });
    partial.down = sampled(time, [&](double t) {
        return logic_pulse(t, reference[1] + 130 * ps, 100 * ps, ramp, vdd);
    });
    CHECK(lock_figures(partial).correction_sign == 1);

    // release after the last edge, no pump pulses, a reversed supply
    LockInputs late = inputs;
    late.release = time.back();
    CHECK_THROWS(lock_figures(late));
    LockInputs silent = inputs;
    silent.up.assign(time.size(), 0);
    silent.down.assign(time.size(), 0);
    CHECK_THROWS(lock_figures(silent));
    LockInputs reversed = inputs;
    for (double& current : reversed.supply_current) current = -current;
    CHECK_THROWS(lock_figures(reversed));

    // an oscillator that slips one cycle in the ninth divider period
    LockInputs slipped = inputs;
    const double slip = reference[9] + 1 * ns;
    slipped.oscillator = sampled(time, [&](double t) {
        const double extra = t < slip ? 0 : std::min(1.0, (t - slip) / (0.5 * ns));
        return 0.3 * std::sin(2 * pi * ((t - reference.front()) / oscillator_period + extra) - pi);
    });
    CHECK(lock_figures(slipped).count_error == 1);
});

// pulses

struct PulseCase {
    std::vector<double> time, differential, half;
};

// Crossings follow `widths` (in units of the full-rate period); half rises at
// `change`. The first and last crossing lie outside the data.
PulseCase pulse_case(const std::vector<double>& widths, double change) {
    const double period = 1 / 6e9;
    std::vector<double> steps;
    for (double width : widths) steps.push_back(width * period);
    const auto edges = cumulative(0, steps);

    PulseCase result;
    result.time = time_axis(0.1 * steps.front(), edges.back() - 0.1 * steps.back(), period / 100);
    result.differential = sampled(result.time, [&](double t) { return half_sines(t, edges, 0.4); });
    result.half = sampled(result.time, [&](double t) { return logic_pulse(t, change, INFINITY, 20 * ps, vdd); });
    return result;
}

PulseResult pulses_of(const std::vector<double>& widths, bool half_rate = false) {
    const PulseCase signal = pulse_case(widths, half_rate ? -1.0 : 1.0);
    return pulse_widths(signal.time, signal.differential, signal.half, vdd, 1 / 6e9, signal.time.front(),
                        signal.time.back());
}

// half rises in the middle of the pulse at index `index`
PulseResult pulses_changing_in(const std::vector<double>& widths, std::size_t index) {
    const double period = 1 / 6e9;
    double change = 0;
    for (std::size_t i = 0; i < index; ++i) change += widths[i] * period;
    change += 0.5 * widths[index] * period;
    const PulseCase signal = pulse_case(widths, change);
    return pulse_widths(signal.time, signal.differential, signal.half, vdd, period, signal.time.front(),
                        signal.time.back());
}

check::Register pulses("pulses", [] {
    // full rate, one 30% pulse
    const auto full = pulses_of({0.5, 0.5, 0.5, 0.3, 0.7, 0.5, 0.5, 0.5});
    CHECK_NEAR(full.min_pulse_fraction, 0.30, 0.002);
    CHECK(full.pulses == 6);

    // the shortest of two short pulses, in both orders
    CHECK_NEAR(pulses_of({0.5, 0.35, 0.65, 0.5, 0.3, 0.7, 0.5}).min_pulse_fraction, 0.30, 0.002);
    CHECK_NEAR(pulses_of({0.5, 0.3, 0.7, 0.5, 0.35, 0.65, 0.5}).min_pulse_fraction, 0.30, 0.002);

    // a 30% pulse before and after a change to half rate
    CHECK_NEAR(pulses_changing_in({0.5, 0.5, 0.5, 0.3, 0.7, 0.5, 1.0, 1.0, 1.0, 1.0, 1.0}, 6)
                   .min_pulse_fraction,
               0.30, 0.002);
    CHECK_NEAR(pulses_changing_in({0.5, 0.5, 0.5, 0.5, 1.0, 1.0, 1.0, 0.6, 1.4, 1.0, 1.0}, 4)
                   .min_pulse_fraction,
               0.30, 0.002);

    // Half rate throughout gives 50%; a pulse that starts at half rate and
    // spans the change to full rate is held to the full-rate period.
    const auto half_rate = pulses_of({1.0, 1.0, 1.0, 1.0, 1.0, 1.0}, true);
    CHECK_NEAR(half_rate.min_pulse_fraction, 0.50, 0.002);
    const PulseCase back = pulse_case({1.0, 1.0, 1.0, 1.0, 0.9, 0.5, 0.5, 0.5, 0.5}, 0);
    std::vector<double> falling_half = back.half;
    const double change = (4.0 + 0.45) / 6e9;
    for (std::size_t i = 0; i < back.time.size(); ++i)
        falling_half[i] = vdd - logic_pulse(back.time[i], change, INFINITY, 20 * ps, vdd);
    const auto spanning = pulse_widths(back.time, back.differential, falling_half, vdd, 1 / 6e9,
                                       back.time.front(), back.time.back());
    CHECK_NEAR(spanning.min_pulse_fraction, 0.50, 0.002);
    CHECK(spanning.pulses == 7);

    // no crossings, a bad period, a window outside the data
    const PulseCase flat = pulse_case({0.5, 0.5}, 0);
    CHECK_THROWS(pulse_widths(flat.time, flat.differential, flat.half, vdd, 1 / 6e9, flat.time.front(),
                              flat.time.back()));
    const PulseCase some = pulse_case({0.5, 0.5, 0.5, 0.5}, 1);
    CHECK_THROWS(pulse_widths(some.time, some.differential, some.half, vdd, 0, some.time.front(),
                              some.time.back()));
    CHECK_THROWS(pulse_widths(some.time, some.differential, some.half, vdd, 1 / 6e9, some.time.front(),
                              some.time.back() + 1 * ns));
});

// phase-step responses

check::Register response("response", [] {
    // signed offsets after release, divider late then early
    const auto reference = reference_edges(8);
    const auto divider = shifted(reference, {900, 100, 60, -20, -35, 10, 5, 0});
    const auto offsets = edge_offsets(reference, divider, 3 * ns, 5, 50 * ns);
    CHECK(offsets.size() == 5);
    CHECK_NEAR(offsets[0] / ps, 100, 1e-6);
    CHECK_NEAR(offsets[2] / ps, -20, 1e-6);
    CHECK_NEAR(offsets[3] / ps, -35, 1e-6);

    // nearest edge: a divider edge just before the reference wins over the next one
    const auto early = shifted(reference, {0, -40, -40, -40, -40, -40, -40, -40});
    CHECK_NEAR(edge_offsets(reference, early, 0, 3, 50 * ns)[1] / ps, -40, 1e-6);

    // too few edges, the data ending at an edge, no divider edge near
    CHECK_THROWS(edge_offsets(reference, divider, 3 * ns, 7, 50 * ns));
    CHECK_THROWS(edge_offsets(reference, divider, 3 * ns, 5, reference[5] + 1 * ns));
    CHECK_THROWS(edge_offsets(reference, shifted(reference, {0, 3000, 3000, 3000, 3000, 3000, 3000, 3000}),
                              0, 3, 50 * ns));
    CHECK_THROWS(edge_offsets(reference, {}, 0, 3, 50 * ns));

    // largest difference over the step, wherever it falls, in both orders
    const std::vector<double> transistor{100, 60, 20, -5, -8, -2, 0};
    const auto late = response_difference({100, 58, 24, -5, -20, -2, 0}, transistor, 100);
    CHECK_NEAR(late.fraction, 0.12, 1e-9);
    CHECK(late.worst_cycle == 4);
    const auto first = response_difference({88, 58, 24, -5, -11, -2, 0}, transistor, 100);
    CHECK_NEAR(first.fraction, 0.12, 1e-9);
    CHECK(first.worst_cycle == 0);
    CHECK_NEAR(response_difference(transistor, {100, 58, 24, -5, -20, -2, 0}, 100).fraction, 0.12, 1e-9);
    CHECK_NEAR(response_difference({100, 58, 24, -5, -20, -2, 0}, transistor, -50).fraction, 0.24, 1e-9);

    // only the common cycles count
    const auto shorter = response_difference({100, 60, 20}, transistor, 100);
    CHECK(shorter.cycles == 3);
    CHECK_NEAR(shorter.fraction, 0, 1e-12);
    CHECK_THROWS(response_difference({100}, transistor, 100));
    CHECK_THROWS(response_difference(transistor, transistor, 0));

    // response files
    std::istringstream good("0 100.5\n1 60\n\n2 -3e1\n");
    const auto read = read_response(good, "good");
    CHECK(read.size() == 3);
    CHECK_NEAR(read[2], -30, 1e-12);
    std::istringstream skipped("0 1\n2 3\n"), garbled("0 1\n1 x\n"), extra("0 1 2\n"), empty("");
    CHECK_THROWS(read_response(skipped, "skipped"));
    CHECK_THROWS(read_response(garbled, "garbled"));
    CHECK_THROWS(read_response(extra, "extra"));
    CHECK_THROWS(read_response(empty, "empty"));
    CHECK_THROWS(read_response_file("/nonexistent/response.txt"));
});

// reference spur

struct Ripple {
    std::vector<double> time, value;
};

// Control voltage at 0.55 V with a drift, a ripple of the given amplitudes at k fref
// (phases 0.7 k), and uneven steps as a simulator takes them
Ripple ripple(const std::vector<double>& amplitudes, double drift, double fref = 200e6) {
    const double stop = 40 * ns;
    Ripple result;
    double t = 0;
    for (int i = 0; t < stop; ++i) {
        result.time.push_back(t);
        t += (i % 3 == 0 ? 2.5 : 7.0) * ps;
    }
    result.value = sampled(result.time, [&](double at) {
        double v = 0.55 + drift * at;
        for (std::size_t k = 0; k < amplitudes.size(); ++k)
            v += amplitudes[k] * std::cos(2 * pi * (k + 1) * fref * at + 0.7 * (k + 1));
        return v;
    });
    return result;
}

SpurResult spur_of(const Ripple& signal, double start = 10 * ns, int periods = 4, int harmonics = 3,
                   double fref = 200e6) {
    SpurInputs inputs;
    inputs.reference_hz = fref;
    inputs.gain_hz_per_volt = 350e6;
    inputs.start = start;
    inputs.periods = periods;
    inputs.harmonics = harmonics;
    return reference_spur(signal.time, signal.value, inputs);
}

check::Register spur("spur", [] {
    // 100 uV at fref through 350 MHz/V: 20 log10(350e6 * 1e-4 / 4e8) = -81.16 dBc
    const auto plain = spur_of(ripple({100e-6}, 0));
    CHECK_NEAR(plain.amplitudes.at(0), 100e-6, 0.1e-6);
    CHECK_NEAR(plain.sideband_dbc.at(0), 20 * std::log10(350e6 * 1e-4 / 4e8), 0.01);
    CHECK_NEAR(plain.amplitudes.at(1), 0, 0.05e-6);
    CHECK_NEAR(plain.slope, 0, 1);

    // harmonics stay apart, each sideband against k fref
    const auto mixed = spur_of(ripple({100e-6, 40e-6, 10e-6}, 0));
    CHECK_NEAR(mixed.amplitudes.at(0), 100e-6, 0.1e-6);
    CHECK_NEAR(mixed.amplitudes.at(1), 40e-6, 0.1e-6);
    CHECK_NEAR(mixed.amplitudes.at(2), 10e-6, 0.1e-6);
    CHECK_NEAR(mixed.sideband_dbc.at(1), 20 * std::log10(350e6 * 40e-6 / 8e8), 0.02);

    // ripple at 2 fref is not read as a spur at fref
    const auto doubled = spur_of(ripple({1e-6, 100e-6}, 0));
    CHECK_NEAR(doubled.amplitudes.at(0), 1e-6, 0.01e-6);
    CHECK_NEAR(doubled.amplitudes.at(1), 100e-6, 0.1e-6);

    // 100 uV at 200 MHz and 5 uV at 100 MHz, read at either frequency
    const auto two_tones = ripple({5e-6, 100e-6}, 0, 100e6);
    // The line takes a little of the 100 MHz tone, which leaks 0.3% into fref.
    CHECK_NEAR(spur_of(two_tones).amplitudes.at(0), 100e-6, 0.5e-6);
    const auto at_100mhz = spur_of(two_tones, 10 * ns, 2, 3, 100e6);
    CHECK_NEAR(at_100mhz.amplitudes.at(0), 5e-6, 0.01e-6);
    CHECK_NEAR(at_100mhz.amplitudes.at(1), 100e-6, 0.1e-6);
    CHECK_NEAR(at_100mhz.sideband_dbc.at(0), 20 * std::log10(350e6 * 5e-6 / 2e8), 0.02);

    // a drift of 2 mV/us, 400 times the ripple over the window, neither hides nor adds to it
    const auto drifting = spur_of(ripple({20e-6}, 2e3));
    CHECK_NEAR(drifting.amplitudes.at(0), 20e-6, 0.05e-6);
    CHECK_NEAR(drifting.slope, 2e3, 1);
    CHECK_NEAR(spur_of(ripple({1e-6}, 2e3)).amplitudes.at(0), 1e-6, 0.01e-6);
    CHECK_THROWS(spur_of(ripple({0}, 2e3)));

    // twice the ripple is 6 dB more, and the window's start does not matter
    CHECK_NEAR(spur_of(ripple({200e-6}, 0)).sideband_dbc.at(0) - plain.sideband_dbc.at(0), 6.02, 0.01);
    CHECK_NEAR(spur_of(ripple({100e-6}, 0), 12.3 * ns, 5).amplitudes.at(0), 100e-6, 0.1e-6);

    // a window outside the data, no periods, a bad gain or harmonic count, no ripple
    const auto signal = ripple({100e-6}, 0);
    CHECK_THROWS(spur_of(signal, 25 * ns, 4));
    CHECK_THROWS(spur_of(signal, -1 * ns, 2));
    CHECK_THROWS(spur_of(signal, 10 * ns, 0));
    CHECK_THROWS(spur_of(signal, 10 * ns, 4, 0));
    CHECK_THROWS(spur_of(signal, 10 * ns, 4, 21));
    CHECK_THROWS(spur_of(signal, 10 * ns, 4, 3, 0));
    SpurInputs no_gain{200e6, 0, 10 * ns, 4, 3};
    CHECK_THROWS(reference_spur(signal.time, signal.value, no_gain));
    const std::vector<double> flat(signal.time.size(), 0.55);
    SpurInputs good{200e6, 350e6, 10 * ns, 4, 3};
    CHECK_THROWS(reference_spur(signal.time, flat, good));

    // samples too coarse for the third harmonic
    const auto coarse_time = time_axis(0, 40 * ns, 250 * ps);
    const auto coarse = sampled(coarse_time, [](double t) { return 1e-4 * std::cos(2 * pi * 200e6 * t); });
    CHECK_THROWS(reference_spur(coarse_time, coarse, good));
});

}  // namespace

int main(int argc, char** argv) { return check::run(argc, argv); }
