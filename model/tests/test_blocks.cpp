#include <doctest/doctest.h>

#include <cmath>

#include <unsupported/Eigen/MatrixFunctions>

#include "tilesynth/blocks.hpp"
#include "tilesynth/model.hpp"

using namespace tilesynth;

namespace {

// The plan's filter, with park and leak values of the hand-made file
FilterValues plan_filter() { return {6e3, 72e-12, 2.4e-12, 5e3, 0.5e-12, 520, 0.6, 0}; }

// Independent answer: exponential of the state matrix augmented by the constant input
Eigen::Vector3d augmented(const Filter& filter, const Eigen::Vector3d& start, bool park, double pump, double t) {
  Eigen::Matrix4d m = Eigen::Matrix4d::Zero();
  m.topLeftCorner<3, 3>() = filter.matrix(park) * t;
  m.topRightCorner<3, 1>() = filter.input(park, pump) * t;
  Eigen::Matrix4d e = m.exp();
  return e.topLeftCorner<3, 3>() * start + e.topRightCorner<3, 1>();
}

}  // namespace

TEST_SUITE("filter") {
  TEST_CASE("a current step from rest reaches the ramp worked out by hand") {
    // Long after the step every node ramps at I/Ct. The branch currents are then I C1/Ct
    // through R1 and I C3/Ct through R3, and the charge on the three capacitors is I t.
    FilterValues v = plan_filter();
    Filter filter(v);
    double current = 1e-6, t = 10e-6;
    double total = v.c1 + v.c2 + v.c3;
    double pump_node = current * t / total + current * (v.r1 * v.c1 * v.c1 + v.r3 * v.c3 * v.c3) / (total * total);
    double c1_node = pump_node - v.r1 * current * v.c1 / total;
    double vctrl = pump_node - v.r3 * current * v.c3 / total;

    Filter::Segment segment = filter.segment(FilterState::Zero(), false, current);
    FilterState end = segment.at(t);
    CHECK(end[1] == doctest::Approx(pump_node).epsilon(1e-9));
    CHECK(end[0] == doctest::Approx(c1_node).epsilon(1e-9));
    CHECK(end[2] == doctest::Approx(vctrl).epsilon(1e-9));
    CHECK(segment.vctrl(t) == doctest::Approx(vctrl).epsilon(1e-9));

    // The same by hand: 0.13351 V of ramp, 5.7677 mV across R1 and 33.378 uV across R3
    CHECK(current * t / total == doctest::Approx(0.13351).epsilon(1e-4));
    CHECK(end[1] - end[0] == doctest::Approx(5.7677e-3).epsilon(1e-4));
    CHECK(end[1] - end[2] == doctest::Approx(3.3378e-5).epsilon(1e-4));
  }

  TEST_CASE("the first picoseconds of a step charge C2 alone") {
    Filter filter(plan_filter());
    double current = 300e-6, t = 1e-12;
    FilterState state = filter.segment(FilterState::Zero(), false, current).at(t);
    CHECK(state[1] == doctest::Approx(current * t / 2.4e-12).epsilon(2e-3));
    CHECK(std::abs(state[2]) < 1e-3 * state[1]);
  }

  TEST_CASE("the modal solution matches the augmented matrix exponential") {
    Filter filter(plan_filter());
    Eigen::Vector3d start(0.55, 0.62, 0.58);
    for (bool park : {false, true})
      for (double pump : {300e-6, -250e-6, 0.0})
        for (double t : {0.2e-9, 3e-9, 40e-9, 700e-9}) {
          Eigen::Vector3d exact = augmented(filter, start, park, pump, t);
          FilterState state = filter.segment(start, park, pump).at(t);
          for (int k = 0; k < 3; ++k) CHECK(state[k] == doctest::Approx(exact[k]).epsilon(1e-9));
        }
  }

  TEST_CASE("park pulls every node to the park voltage") {
    FilterValues v = plan_filter();
    Filter filter(v);
    Filter::Segment segment = filter.segment(FilterState::Zero(), true, 0);
    FilterState end = segment.at(20e-6);
    for (int k = 0; k < 3; ++k) CHECK(end[k] == doctest::Approx(0.6).epsilon(1e-9));
    // Early on only C1 moves, at park_v / (R_park C1)
    FilterState early = segment.at(1e-12);
    CHECK(early[0] == doctest::Approx(0.6 * 1e-12 / (520 * 72e-12)).epsilon(1e-3));
  }

  TEST_CASE("the open switch's leak ramps the whole filter") {
    FilterValues v = plan_filter();
    v.leak_a = 2e-9;
    Filter filter(v);
    Filter::Segment segment = filter.segment(FilterState::Zero(), false, 0);
    double slope = (segment.vctrl(20e-6) - segment.vctrl(10e-6)) / 10e-6;
    CHECK(slope == doctest::Approx(2e-9 / 74.9e-12).epsilon(1e-6));
  }
}

TEST_SUITE("curve") {
  TEST_CASE("monotone cubic through three points, worked out by hand") {
    // Secants 2 and 1, so the middle slope is their harmonic mean 4/3, and the end slopes
    // from the three-point formula are (3 * 2 - 1) / 2 = 2.5 and (3 * 1 - 2) / 2 = 0.5.
    // Hermite on [0, 1] at 0.5: 0.125 * 2.5 + 0.5 * 2 - 0.125 * 4/3, slope 3 - 0.625 - 1/3.
    MonotoneCurve curve({0, 1, 2}, {0, 2, 3});
    CHECK(curve.value(0) == doctest::Approx(0));
    CHECK(curve.value(1) == doctest::Approx(2));
    CHECK(curve.value(2) == doctest::Approx(3));
    CHECK(curve.value(0.5) == doctest::Approx(1.14583333333));
    CHECK(curve.value(1.5) == doctest::Approx(2.60416666667));
    CHECK(curve.slope(0) == doctest::Approx(2.5));
    CHECK(curve.slope(1) == doctest::Approx(4.0 / 3));
    CHECK(curve.slope(2) == doctest::Approx(0.5));
    CHECK(curve.slope(0.5) == doctest::Approx(2.04166666667));
    CHECK(curve.inverse(2.60416666667) == doctest::Approx(1.5));
    CHECK(curve.inverse(1.14583333333) == doctest::Approx(0.5));
  }

  TEST_CASE("straight lines with the end slopes outside the points") {
    MonotoneCurve curve({0, 1, 2}, {0, 2, 3});
    CHECK(curve.value(3) == doctest::Approx(3.5));
    CHECK(curve.value(-1) == doctest::Approx(-2.5));
    CHECK(curve.slope(5) == doctest::Approx(0.5));
    CHECK(curve.slope(-5) == doctest::Approx(2.5));
    CHECK(curve.inverse(4) == doctest::Approx(4));
    CHECK(curve.inverse(-5) == doctest::Approx(-2));
  }

  TEST_CASE("an end slope that the formula would flatten keeps a tenth of the chord") {
    // (0, 0), (1, 1), (2, 4): the formula gives (3 * 1 - 3) / 2 = 0 at the low end
    MonotoneCurve curve({0, 1, 2}, {0, 1, 4});
    CHECK(curve.slope(-1) == doctest::Approx(0.1));
    CHECK(curve.inverse(-0.2) == doctest::Approx(-2));
    CHECK(curve.slope(3) == doctest::Approx(4));
  }

  TEST_CASE("no overshoot between a flat and a steep part") {
    MonotoneCurve curve({0, 1, 2, 3}, {0, 0.01, 1, 1.01});
    double last = -1;
    for (int k = 0; k <= 300; ++k) {
      double value = curve.value(k / 100.0);
      CHECK(value >= last);
      last = value;
    }
    CHECK(curve.value(0.5) <= 0.01);
    CHECK(curve.value(2.5) >= 1);
  }

  TEST_CASE("the detector curve between, beyond and through zero") {
    DetectorCurve curve({-100e-12, -10e-12, 0.2e-12, 10e-12, 100e-12}, {-120e-12, -18e-12, 0.5e-12, 22e-12, 130e-12});
    CHECK(curve.charge(55e-12) == doctest::Approx(76e-12).epsilon(1e-12));
    CHECK(curve.charge(-55e-12) == doctest::Approx(-69e-12).epsilon(1e-12));
    // slope one past the ends
    CHECK(curve.charge(300e-12) == doctest::Approx(330e-12).epsilon(1e-12));
    CHECK(curve.charge(-300e-12) == doctest::Approx(-320e-12).epsilon(1e-12));
    // the chord from -10 to 10 ps, passing over the point at 0.2 ps
    CHECK(curve.gain() == doctest::Approx(2.0).epsilon(1e-12));
    CHECK_THROWS_AS(DetectorCurve({-10e-12, 10e-12}, {-10e-12}), std::invalid_argument);
    CHECK_THROWS_AS(DetectorCurve({-10e-12, 10e-12, 5e-12}, {-10e-12, 0, 10e-12}), std::invalid_argument);
    CHECK_THROWS_AS(DetectorCurve({-10e-12, 0, 10e-12}, {0, -1e-12, 10e-12}), std::invalid_argument);
    CHECK_THROWS_AS(DetectorCurve({1e-12, 5e-12, 10e-12}, {0, 4e-12, 9e-12}), std::invalid_argument);
  }

  TEST_CASE("the gain is the chord about the lock point, where the charge cancels the offset") {
    std::vector<double> error{-100e-12, -30e-12, -10e-12, 0, 10e-12, 30e-12, 100e-12};
    std::vector<double> charge{-120e-12, -50e-12, -20e-12, 0, 20e-12, 50e-12, 120e-12};
    DetectorCurve centred(error, charge);
    CHECK(std::abs(centred.lock_error()) < 1e-18);
    CHECK(centred.gain() == doctest::Approx(2.0).epsilon(1e-12));
    // 30 ps of offset: the charge is -30 ps two thirds of the way from -10 to -30 ps, on the
    // chord of slope 1.5
    DetectorCurve early(error, charge, 30e-12);
    CHECK(early.lock_error() == doctest::Approx(-50e-12 / 3).epsilon(1e-9));
    CHECK(early.gain() == doctest::Approx(1.5).epsilon(1e-12));
    // a point within 1 ps of the lock point is passed over: the chord from -30 to 0 ps
    DetectorCurve near_point(error, charge, 20.5e-12);
    CHECK(near_point.lock_error() == doctest::Approx(-31e-12 / 3).epsilon(1e-9));
    CHECK(near_point.gain() == doctest::Approx(5.0 / 3).epsilon(1e-12));
    // past the curve's end, on its slope-one line
    DetectorCurve beyond(error, charge, 200e-12);
    CHECK(beyond.lock_error() == doctest::Approx(-180e-12).epsilon(1e-9));
    CHECK(beyond.gain() == doctest::Approx(1.0).epsilon(1e-9));
    // a level stretch, as across a dead zone, locks in its middle
    DetectorCurve level({-10e-12, -2e-12, 4e-12, 10e-12}, {-8e-12, 0, 0, 6e-12});
    CHECK(level.lock_error() == doctest::Approx(1e-12).epsilon(1e-9));
  }

  TEST_CASE("the oscillator reads the band's own points, in Hz") {
    Params params = Params::load(std::string(TEST_CASES) + "/hand_tt.txt");
    Oscillator oscillator(params);
    CHECK(oscillator.frequency(6, 0.50) == doctest::Approx(5.9833e9).epsilon(1e-12));
    CHECK(oscillator.frequency(7, 0.65) == doctest::Approx(5.9758e9).epsilon(1e-12));
    CHECK(oscillator.lock_point(6, 5.9833e9) == doctest::Approx(0.50).epsilon(1e-9));
    // Band 0 is the highest, and every band rises with Vctrl
    CHECK(oscillator.frequency(0, 0.5) > oscillator.frequency(15, 0.5));
    CHECK(oscillator.gain(6, 0.55) > 0);
    // Above the last point: (3 x the last chord - the one before) / 2
    double last = (6.0875 - 6.0371) / 0.15, before = (6.0371 - 5.9833) / 0.15;
    CHECK(oscillator.gain(6, 0.9) == doctest::Approx((3 * last - before) / 2 * 1e9).epsilon(1e-9));
  }
}
