// Measured curves: a band's f(vctrl), a code's pump currents against vcp, the detector's charge
#pragma once

#include "parameters.hpp"

#include <map>
#include <optional>
#include <utility>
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

// Net charge into vcp per detector cycle against skew, for any code and vcp:
//   Q_c(s, v) = scale_c(v) (Q_tab(s) + O(v) - O(detector_vcp))
// Q_tab is a monotone cubic through the table and the DC current's line past its ends, O is
// the charge at zero skew against vcp, and scale_c is the code's DC current over the table's.
class DetectorCurve {
public:
    explicit DetectorCurve(const Parameters& p);

    double table_charge(double skew) const;  // C
    double table_slope(double skew) const;   // A
    double offset(double vcp) const;         // C

    // O at each vcp of the offset table, vcp rising
    const std::vector<std::pair<double, double>>& offsets() const { return offsets_; }

    double scale(int code, double vcp) const;
    double charge(int code, double skew, double vcp) const;
    double slope(int code, double skew, double vcp) const;

    // The skew of zero charge at a vcp, the same for every code
    double root(double vcp) const;

    // dQ/ds at the root, the detector's gain at a lock point, in A
    double gain(int code, double vcp) const { return slope(code, root(vcp), vcp); }

    double dc_current() const { return dc_; }
    double table_vcp() const { return table_vcp_; }
    double first_skew() const { return skew_.front(); }
    double last_skew() const { return skew_.back(); }

private:
    std::vector<double> skew_;
    std::vector<double> charge_;
    std::vector<double> m_;  // slope at each row
    double dc_ = 0.0;
    double table_vcp_ = 0.0;
    std::vector<std::pair<double, double>> offsets_;
    std::map<int, PumpCurve> pumps_;
};

}  // namespace labon
