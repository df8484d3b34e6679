// Oscillator curves and the loop filter
#include "tilesynth/blocks.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

#include <Eigen/Eigenvalues>

#include "tilesynth/model.hpp"

namespace tilesynth {

// Monotone cubic

MonotoneCurve::MonotoneCurve(std::vector<double> x, std::vector<double> y)
    : x_(std::move(x)), y_(std::move(y)) {
  std::size_t n = x_.size();
  if (n < 2 || y_.size() != n) throw std::invalid_argument("a curve needs two or more points");
  std::vector<double> h(n - 1), d(n - 1);
  for (std::size_t k = 0; k + 1 < n; ++k) {
    h[k] = x_[k + 1] - x_[k];
    if (!(h[k] > 0)) throw std::invalid_argument("curve points must rise");
    d[k] = (y_[k + 1] - y_[k]) / h[k];
  }

  // End slopes from the three-point formula, as in PCHIP. They are kept to at least a tenth
  // of the end chord, so that the straight lines outside still rise and can be inverted.
  auto end_slope = [](double h0, double h1, double d0, double d1) {
    double m = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1);
    if (d0 * d1 < 0 && std::abs(m) > 3 * std::abs(d0)) m = 3 * d0;
    if (m * d0 <= 0 || std::abs(m) < 0.1 * std::abs(d0)) m = 0.1 * d0;
    return m;
  };
  m_.assign(n, 0.0);
  if (n == 2) {
    m_[0] = m_[1] = d[0];
  } else {
    m_[0] = end_slope(h[0], h[1], d[0], d[1]);
    m_[n - 1] = end_slope(h[n - 2], h[n - 3], d[n - 2], d[n - 3]);
  }
  for (std::size_t k = 1; k + 1 < n; ++k) {
    if (d[k - 1] * d[k] <= 0) continue;
    double w1 = 2 * h[k] + h[k - 1];
    double w2 = h[k] + 2 * h[k - 1];
    m_[k] = (w1 + w2) / (w1 / d[k - 1] + w2 / d[k]);
  }
}

double MonotoneCurve::value(double x) const {
  std::size_t n = x_.size();
  if (x <= x_[0]) return y_[0] + m_[0] * (x - x_[0]);
  if (x >= x_[n - 1]) return y_[n - 1] + m_[n - 1] * (x - x_[n - 1]);
  std::size_t k = std::upper_bound(x_.begin(), x_.end(), x) - x_.begin() - 1;
  double h = x_[k + 1] - x_[k];
  double t = (x - x_[k]) / h;
  double t2 = t * t, t3 = t2 * t;
  return (2 * t3 - 3 * t2 + 1) * y_[k] + (t3 - 2 * t2 + t) * h * m_[k] +
         (-2 * t3 + 3 * t2) * y_[k + 1] + (t3 - t2) * h * m_[k + 1];
}

double MonotoneCurve::slope(double x) const {
  std::size_t n = x_.size();
  if (x <= x_[0]) return m_[0];
  if (x >= x_[n - 1]) return m_[n - 1];
  std::size_t k = std::upper_bound(x_.begin(), x_.end(), x) - x_.begin() - 1;
  double h = x_[k + 1] - x_[k];
  double t = (x - x_[k]) / h;
  double t2 = t * t;
  return ((6 * t2 - 6 * t) * y_[k] + (-6 * t2 + 6 * t) * y_[k + 1]) / h +
         (3 * t2 - 4 * t + 1) * m_[k] + (3 * t2 - 2 * t) * m_[k + 1];
}

double MonotoneCurve::inverse(double y) const {
  std::size_t n = x_.size();
  if (y <= y_[0]) return x_[0] + (y - y_[0]) / m_[0];
  if (y >= y_[n - 1]) return x_[n - 1] + (y - y_[n - 1]) / m_[n - 1];
  std::size_t k = std::upper_bound(y_.begin(), y_.end(), y) - y_.begin() - 1;
  double low = x_[k], high = x_[k + 1];
  for (int step = 0; step < 200 && high - low > 1e-15; ++step) {
    double middle = 0.5 * (low + high);
    (value(middle) < y ? low : high) = middle;
  }
  return 0.5 * (low + high);
}

// Oscillator

Oscillator::Oscillator(const Params& params) : path_(params.path()) {
  const std::vector<double>& points = params.list("osc_vctrl_v");
  for (int band = 0; band < 16; ++band) {
    std::string name = "osc_band" + std::to_string(band) + "_ghz";
    bool present = params.has(name);
    curves_.push_back(present ? MonotoneCurve(points, params.list(name)) : MonotoneCurve());
    present_.push_back(present);
  }
}

bool Oscillator::has_band(int band) const {
  return band >= 0 && band < bands() && present_[static_cast<std::size_t>(band)];
}

const MonotoneCurve& Oscillator::curve(int band) const {
  if (band < 0 || band >= bands()) throw std::out_of_range("band " + std::to_string(band) + " is not a band");
  if (!has_band(band)) {
    std::string name = "osc_band" + std::to_string(band) + "_ghz";
    throw ParamError(name, path_ + ": entry '" + name + "' is missing");
  }
  return curves_[static_cast<std::size_t>(band)];
}

double Oscillator::frequency(int band, double vctrl) const {
  return std::max(1e6, curve(band).value(vctrl) * 1e9);
}

double Oscillator::gain(int band, double vctrl) const { return curve(band).slope(vctrl) * 1e9; }

double Oscillator::lock_point(int band, double frequency_hz) const {
  return curve(band).inverse(frequency_hz * 1e-9);
}

// Detector curve

DetectorCurve::DetectorCurve(std::vector<double> error_s, std::vector<double> charge_s, double offset_s)
    : error_(std::move(error_s)), charge_(std::move(charge_s)), offset_(offset_s) {
  std::size_t n = error_.size();
  if (n < 2 || charge_.size() != n) throw std::invalid_argument("a detector curve needs two or more points");
  for (std::size_t k = 1; k < n; ++k) {
    if (!(error_[k] > error_[k - 1])) throw std::invalid_argument("detector curve errors must rise");
    if (charge_[k] < charge_[k - 1]) throw std::invalid_argument("detector curve charges must not fall");
  }
  if (!(error_.front() < 0 && error_.back() > 0))
    throw std::invalid_argument("detector curve needs points on both sides of zero error");
}

DetectorCurve::DetectorCurve(const Params& params) {
  std::vector<double> error, charge;
  for (double value : params.list("pfd_error_ps")) error.push_back(value * 1e-12);
  for (double value : params.list("pfd_charge_ps")) charge.push_back(value * 1e-12);
  *this = DetectorCurve(std::move(error), std::move(charge), params.number("cp_offset_ps") * 1e-12);
}

double DetectorCurve::charge(double error_s) const {
  std::size_t n = error_.size();
  if (error_s <= error_[0]) return charge_[0] + (error_s - error_[0]);
  if (error_s >= error_[n - 1]) return charge_[n - 1] + (error_s - error_[n - 1]);
  std::size_t k = std::upper_bound(error_.begin(), error_.end(), error_s) - error_.begin() - 1;
  double t = (error_s - error_[k]) / (error_[k + 1] - error_[k]);
  return charge_[k] + t * (charge_[k + 1] - charge_[k]);
}

// The curve rises, with slope one past its ends, so the crossing is found by halving. Across
// a level stretch of the curve the middle of the stretch is taken.
double DetectorCurve::lock_error() const {
  const double target = -offset_;
  const double low = std::min(error_.front(), error_.front() + target - charge_.front()) - 1e-12;
  const double high = std::max(error_.back(), error_.back() + target - charge_.back()) + 1e-12;
  // The least error whose charge reaches the target, or the first past it
  auto edge = [&](bool reaches) {
    double a = low, b = high;
    for (int step = 0; step < 100; ++step) {
      double middle = 0.5 * (a + b);
      bool past = reaches ? charge(middle) >= target : charge(middle) > target;
      (past ? b : a) = middle;
    }
    return 0.5 * (a + b);
  };
  return 0.5 * (edge(true) + edge(false));
}

// Chord between the innermost points at least 1 ps either side of the lock point, where a
// small error about the lock moves the charge; past the curve's ends, its slope-one lines.
// With no offset the point at zero error is passed over, as it carries only the offset's
// share of the charge in the detector deck.
double DetectorCurve::gain() const {
  const double skip = 1e-12;
  double lock = lock_error();
  std::size_t n = error_.size();
  double below = lock - skip, above = lock + skip;
  for (std::size_t k = 0; k < n; ++k)
    if (error_[k] <= lock - skip) below = error_[k];
  for (std::size_t k = n; k-- > 0;)
    if (error_[k] >= lock + skip) above = error_[k];
  return (charge(above) - charge(below)) / (above - below);
}

// Filter

FilterValues FilterValues::from(const Params& params) {
  return {params.number("lpf_r1_ohm"),   params.number("lpf_c1_f"),     params.number("lpf_c2_f"),
          params.number("lpf_r3_ohm"),   params.number("lpf_c3_f"),     params.number("lpf_park_ohm"),
          params.number("lpf_park_v"),   params.number("lpf_leak_na") * 1e-9};
}

Eigen::Matrix3d Filter::matrix(bool park) const {
  const FilterValues& v = values_;
  Eigen::Matrix3d a;
  a << -1 / (v.r1 * v.c1), 1 / (v.r1 * v.c1), 0,
       1 / (v.r1 * v.c2), -1 / (v.r1 * v.c2) - 1 / (v.r3 * v.c2), 1 / (v.r3 * v.c2),
       0, 1 / (v.r3 * v.c3), -1 / (v.r3 * v.c3);
  if (park) a(0, 0) -= 1 / (v.park_ohm * v.c1);
  return a;
}

Eigen::Vector3d Filter::input(bool park, double pump_a) const {
  const FilterValues& v = values_;
  double into_c1 = park ? v.park_v / (v.park_ohm * v.c1) : v.leak_a / v.c1;
  return Eigen::Vector3d(into_c1, pump_a / v.c2, 0);
}

Filter::Filter(const FilterValues& values) : values_(values) {
  for (int park = 0; park < 2; ++park) {
    Eigen::EigenSolver<Eigen::Matrix3d> solver(matrix(park != 0));
    if (solver.info() != Eigen::Success) throw std::runtime_error("filter: eigen decomposition failed");
    Modes& modes = modes_[park];
    modes.vectors = solver.eigenvectors().real();
    modes.lambda = solver.eigenvalues().real();
    double largest = modes.lambda.cwiseAbs().maxCoeff();
    if (solver.eigenvalues().imag().cwiseAbs().maxCoeff() > 1e-9 * largest)
      throw std::runtime_error("filter: complex eigenvalues from an RC network");
    // The unparked network has no path to ground, so its zero mode is set to exactly zero.
    for (int k = 0; k < 3; ++k)
      if (std::abs(modes.lambda[k]) < 1e-9 * largest) modes.lambda[k] = 0;
    modes.inverse = modes.vectors.inverse();
    modes.fastest = largest;
  }
}

Filter::Segment Filter::segment(const FilterState& start, bool park, double pump_a) const {
  const Modes& modes = modes_[park ? 1 : 0];
  Segment segment;
  segment.lambda_ = modes.lambda;
  segment.start_ = modes.inverse * start;
  segment.drive_ = modes.inverse * input(park, pump_a);
  segment.modes_ = &modes.vectors;
  segment.fastest_ = modes.fastest;
  return segment;
}

namespace {
inline double modal(double lambda, double start, double drive, double tau) {
  if (lambda == 0) return start + drive * tau;
  double x = lambda * tau;
  return std::exp(x) * start + drive * std::expm1(x) / lambda;
}
}  // namespace

FilterState Filter::Segment::at(double tau) const {
  Eigen::Vector3d z;
  for (int k = 0; k < 3; ++k) z[k] = modal(lambda_[k], start_[k], drive_[k], tau);
  return (*modes_) * z;
}

double Filter::Segment::vctrl(double tau) const {
  double sum = 0;
  for (int k = 0; k < 3; ++k) sum += (*modes_)(2, k) * modal(lambda_[k], start_[k], drive_[k], tau);
  return sum;
}

}  // namespace tilesynth
