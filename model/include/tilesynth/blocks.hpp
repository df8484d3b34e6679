// Oscillator curves and the loop filter's exact solution
#pragma once

#include <array>
#include <string>
#include <vector>

#include <Eigen/Dense>

namespace tilesynth {

class Params;

// Monotone cubic through rising points (PCHIP slopes), straight line outside
class MonotoneCurve {
 public:
  MonotoneCurve() = default;
  MonotoneCurve(std::vector<double> x, std::vector<double> y);
  double value(double x) const;
  double slope(double x) const;
  double inverse(double y) const;  // needs rising y

 private:
  std::vector<double> x_, y_, m_;
};

class Oscillator {
 public:
  Oscillator() = default;
  explicit Oscillator(const Params& params);
  int bands() const { return static_cast<int>(curves_.size()); }
  bool has_band(int band) const;
  double frequency(int band, double vctrl) const;  // Hz, floored at 1 MHz
  double gain(int band, double vctrl) const;       // Hz/V
  double lock_point(int band, double frequency_hz) const;  // Vctrl, V

 private:
  const MonotoneCurve& curve(int band) const;

  // A file loaded for one band's phase step may hold that band's curve alone; a band
  // with no curve stops any use of it with the entry's name.
  std::vector<MonotoneCurve> curves_;  // GHz against V
  std::vector<bool> present_;
  std::string path_;
};

// Net charge of a pulse pair against phase error, as the detector deck measures it, over
// the leading side's pump current. Straight lines of slope one continue it past its ends,
// where the longer pulse is fully formed. The pump's static offset (cp_offset_ps, in s of
// the mean current) adds to every pair, so the loop locks where the two cancel.
class DetectorCurve {
 public:
  DetectorCurve() = default;
  DetectorCurve(std::vector<double> error_s, std::vector<double> charge_s, double offset_s = 0);
  explicit DetectorCurve(const Params& params);
  double charge(double error_s) const;  // s of the leading side's current
  double lock_error() const;            // error where charge + offset = 0, s
  double gain() const;                  // small-signal slope about lock_error

 private:
  std::vector<double> error_, charge_;
  double offset_ = 0;
};

struct FilterValues {
  double r1, c1, c2, r3, c3, park_ohm, park_v, leak_a;
  static FilterValues from(const Params& params);
};

// Node voltages: C1, pump node (C2), Vctrl (C3)
using FilterState = Eigen::Vector3d;

// The network is passive RC, so its matrix has real eigenvalues and the modal solution is exact
class Filter {
 public:
  Filter() = default;
  explicit Filter(const FilterValues& values);

  // One stretch with the pump current and park constant
  class Segment {
   public:
    FilterState at(double tau) const;
    double vctrl(double tau) const;
    double fastest_rate() const { return fastest_; }

   private:
    friend class Filter;
    Eigen::Vector3d lambda_, start_, drive_;
    const Eigen::Matrix3d* modes_ = nullptr;
    double fastest_ = 0;
  };

  Segment segment(const FilterState& start, bool park, double pump_a) const;
  Eigen::Matrix3d matrix(bool park) const;
  Eigen::Vector3d input(bool park, double pump_a) const;

 private:
  struct Modes {
    Eigen::Matrix3d vectors, inverse;
    Eigen::Vector3d lambda;
    double fastest = 0;
  };
  FilterValues values_{};
  std::array<Modes, 2> modes_;
};

}  // namespace tilesynth
