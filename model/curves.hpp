// Measured curves: a band's f(vctrl) and a code's pump currents against vcp
#pragma once

#include "parameters.hpp"

#include <optional>
#include <vector>

namespace labon {

// Monotone cubic (Fritsch-Carlson) through the measured points, so the slope is continuous
// and Kvco at a lock point does not jump from one segment's chord to the next. Outside the
// measured span the end slope carries the curve on.
class TuningCurve {
public:
    explicit TuningCurve(const std::vector<TuningPoint>& points);

    double frequency(double vctrl) const;
    double slope(double vctrl) const;  // Hz/V

    // vctrl where the curve reaches the target inside [low, high], if it does
    std::optional<double> solve(double target, double low, double high) const;

private:
    std::size_t segment(double vctrl) const;

    std::vector<double> v_;
    std::vector<double> f_;
    std::vector<double> m_;  // slope at each point
};

// Piecewise linear in vcp, held at the end values outside the measured span
class PumpCurve {
public:
    explicit PumpCurve(const std::vector<PumpPoint>& points);

    double up(double vcp) const;
    double down(double vcp) const;
    double mean(double vcp) const { return 0.5 * (up(vcp) + down(vcp)); }

private:
    std::vector<PumpPoint> points_;
    double at(double vcp, double PumpPoint::*field) const;
};

}  // namespace labon
