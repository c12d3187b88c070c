#include "curves.hpp"

#include <algorithm>
#include <cmath>

namespace labon {

TuningCurve::TuningCurve(const std::vector<TuningPoint>& points)
{
    if (points.size() < 2)
        throw ModelError("a tuning curve needs two points");
    for (const auto& point : points) {
        v_.push_back(point.vctrl);
        f_.push_back(point.frequency);
    }

    std::size_t n = v_.size();
    std::vector<double> chord(n - 1);
    for (std::size_t k = 0; k + 1 < n; ++k)
        chord[k] = (f_[k + 1] - f_[k]) / (v_[k + 1] - v_[k]);

    m_.assign(n, 0.0);
    m_[0] = chord[0];
    m_[n - 1] = chord[n - 2];
    for (std::size_t k = 1; k + 1 < n; ++k)
        m_[k] = chord[k - 1] * chord[k] <= 0.0 ? 0.0 : 0.5 * (chord[k - 1] + chord[k]);

    // Fritsch-Carlson limit keeps each segment monotone
    for (std::size_t k = 0; k + 1 < n; ++k) {
        if (chord[k] == 0.0) {
            m_[k] = m_[k + 1] = 0.0;
            continue;
        }
        double a = m_[k] / chord[k];
        double b = m_[k + 1] / chord[k];
        double r = a * a + b * b;
        if (r > 9.0) {
            double t = 3.0 / std::sqrt(r);
            m_[k] = t * a * chord[k];
            m_[k + 1] = t * b * chord[k];
        }
    }
}

std::size_t TuningCurve::segment(double vctrl) const
{
    auto upper = std::upper_bound(v_.begin(), v_.end(), vctrl);
    std::size_t k = upper == v_.begin() ? 0 : static_cast<std::size_t>(upper - v_.begin()) - 1;
    return std::min(k, v_.size() - 2);
}

double TuningCurve::frequency(double vctrl) const
{
    if (vctrl <= v_.front())
        return f_.front() + m_.front() * (vctrl - v_.front());
    if (vctrl >= v_.back())
        return f_.back() + m_.back() * (vctrl - v_.back());

    std::size_t k = segment(vctrl);
    double h = v_[k + 1] - v_[k];
    double t = (vctrl - v_[k]) / h;
    double h00 = (1 + 2 * t) * (1 - t) * (1 - t);
    double h10 = t * (1 - t) * (1 - t);
    double h01 = t * t * (3 - 2 * t);
    double h11 = t * t * (t - 1);
    return h00 * f_[k] + h10 * h * m_[k] + h01 * f_[k + 1] + h11 * h * m_[k + 1];
}

double TuningCurve::slope(double vctrl) const
{
    if (vctrl <= v_.front())
        return m_.front();
    if (vctrl >= v_.back())
        return m_.back();

    std::size_t k = segment(vctrl);
    double h = v_[k + 1] - v_[k];
    double t = (vctrl - v_[k]) / h;
    double d00 = 6 * t * t - 6 * t;
    double d10 = 3 * t * t - 4 * t + 1;
    double d01 = -d00;
    double d11 = 3 * t * t - 2 * t;
    return (d00 * f_[k] + d01 * f_[k + 1]) / h + d10 * m_[k] + d11 * m_[k + 1];
}

std::optional<double> TuningCurve::solve(double target, double low, double high) const
{
    double f_low = frequency(low);
    double f_high = frequency(high);
    if ((target - f_low) * (target - f_high) > 0.0)
        return std::nullopt;

    // bisection: the curve is monotone between the measured points
    bool rising = f_high >= f_low;
    for (int i = 0; i < 100; ++i) {
        double middle = 0.5 * (low + high);
        if ((frequency(middle) < target) == rising)
            low = middle;
        else
            high = middle;
    }
    return 0.5 * (low + high);
}

PumpCurve::PumpCurve(const std::vector<PumpPoint>& points) : points_(points)
{
    if (points_.size() < 2)
        throw ModelError("a pump curve needs two points");
}

double PumpCurve::at(double vcp, double PumpPoint::*field) const
{
    if (vcp <= points_.front().vcp)
        return points_.front().*field;
    if (vcp >= points_.back().vcp)
        return points_.back().*field;
    auto upper = std::upper_bound(points_.begin(), points_.end(), vcp,
                                  [](double v, const PumpPoint& point) { return v < point.vcp; });
    const PumpPoint& high = *upper;
    const PumpPoint& low = *(upper - 1);
    double t = (vcp - low.vcp) / (high.vcp - low.vcp);
    return low.*field + t * (high.*field - low.*field);
}

double PumpCurve::up(double vcp) const { return at(vcp, &PumpPoint::up); }
double PumpCurve::down(double vcp) const { return at(vcp, &PumpPoint::down); }

}  // namespace labon
