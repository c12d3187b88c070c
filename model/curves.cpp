#include "curves.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace labon {

namespace {

// Cubic Hermite segment from (x0, y0, m0) to (x1, y1, m1), its value and slope at x
double hermite(double x, double x0, double x1, double y0, double y1, double m0, double m1)
{
    double h = x1 - x0;
    double t = (x - x0) / h;
    double h00 = (1 + 2 * t) * (1 - t) * (1 - t);
    double h10 = t * (1 - t) * (1 - t);
    double h01 = t * t * (3 - 2 * t);
    double h11 = t * t * (t - 1);
    return h00 * y0 + h10 * h * m0 + h01 * y1 + h11 * h * m1;
}

double hermite_slope(double x, double x0, double x1, double y0, double y1, double m0, double m1)
{
    double h = x1 - x0;
    double t = (x - x0) / h;
    double d00 = 6 * t * t - 6 * t;
    double d10 = 3 * t * t - 4 * t + 1;
    double d01 = -d00;
    double d11 = 3 * t * t - 2 * t;
    return (d00 * y0 + d01 * y1) / h + d10 * m0 + d11 * m1;
}

// Slope of each segment between neighbouring points
std::vector<double> chords(const std::vector<double>& x, const std::vector<double>& y)
{
    std::vector<double> chord(x.size() - 1);
    for (std::size_t k = 0; k + 1 < x.size(); ++k)
        chord[k] = (y[k + 1] - y[k]) / (x[k + 1] - x[k]);
    return chord;
}

std::size_t segment_of(const std::vector<double>& x, double at)
{
    auto upper = std::upper_bound(x.begin(), x.end(), at);
    std::size_t k = upper == x.begin() ? 0 : static_cast<std::size_t>(upper - x.begin()) - 1;
    return std::min(k, x.size() - 2);
}

}  // namespace

TuningCurve::TuningCurve(const std::vector<TuningPoint>& points)
{
    if (points.size() < 2)
        throw ModelError("a tuning curve needs two points");
    for (const auto& point : points) {
        v_.push_back(point.vctrl);
        f_.push_back(point.frequency);
    }

    std::size_t n = v_.size();
    std::vector<double> chord = chords(v_, f_);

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
    return segment_of(v_, vctrl);
}

double TuningCurve::frequency(double vctrl) const
{
    if (vctrl <= v_.front())
        return f_.front() + m_.front() * (vctrl - v_.front());
    if (vctrl >= v_.back())
        return f_.back() + m_.back() * (vctrl - v_.back());

    std::size_t k = segment(vctrl);
    return hermite(vctrl, v_[k], v_[k + 1], f_[k], f_[k + 1], m_[k], m_[k + 1]);
}

double TuningCurve::slope(double vctrl) const
{
    if (vctrl <= v_.front())
        return m_.front();
    if (vctrl >= v_.back())
        return m_.back();

    std::size_t k = segment(vctrl);
    return hermite_slope(vctrl, v_[k], v_[k + 1], f_[k], f_[k + 1], m_[k], m_[k + 1]);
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

// The slope at each row is the derivative of the quartic through the five nearest rows, which
// follows the bend near zero skew far better than the mean of the two chords (those read the
// slope at zero 2 % low on a tanh with 10 ps rows). It is then limited as Fritsch and Carlson
// do, to at most three times either neighbouring chord, so every segment stays monotone.
DetectorCurve::DetectorCurve(const Parameters& p) : dc_(p.detector_icp), table_vcp_(p.detector_vcp)
{
    if (p.detector.size() < 2 || !(dc_ > 0.0))
        throw ModelError("the detector curve needs a table and a positive DC current");
    for (const auto& row : p.detector) {
        skew_.push_back(row.skew);
        charge_.push_back(row.charge);
    }

    std::size_t n = skew_.size();
    std::vector<double> chord = chords(skew_, charge_);

    m_.assign(n, 0.0);
    std::size_t width = std::min<std::size_t>(5, n);
    for (std::size_t k = 0; k < n; ++k) {
        std::size_t first = k < width / 2 ? 0 : std::min(k - width / 2, n - width);

        // derivative of the Lagrange polynomial through rows first .. first + width - 1 at row k
        double slope = 0.0;
        for (std::size_t j = first; j < first + width; ++j) {
            double weight = 0.0;
            if (j == k) {
                for (std::size_t i = first; i < first + width; ++i)
                    if (i != k)
                        weight += 1.0 / (skew_[k] - skew_[i]);
            } else {
                weight = 1.0 / (skew_[j] - skew_[k]);
                for (std::size_t i = first; i < first + width; ++i)
                    if (i != j && i != k)
                        weight *= (skew_[k] - skew_[i]) / (skew_[j] - skew_[i]);
            }
            slope += weight * charge_[j];
        }

        double left = k > 0 ? chord[k - 1] : chord[k];
        double right = k + 1 < n ? chord[k] : chord[k - 1];
        if (!(slope > 0.0))
            slope = 2.0 * left * right / (left + right);
        m_[k] = std::min(slope, 3.0 * std::min(left, right));
    }

    for (const auto& [code, points] : p.pump)
        pumps_.emplace(code, PumpCurve(points));

    // charge at zero skew for each row, averaged over the rows at one vcp
    std::map<double, std::pair<double, int>> sums;
    double zero = table_charge(0.0);
    for (const auto& row : p.detector_offset) {
        auto& sum = sums[row.vcp];
        sum.first += row.charge - (table_charge(row.skew) - zero);
        sum.second += 1;
    }
    for (const auto& [vcp, sum] : sums)
        offsets_.push_back({vcp, sum.first / sum.second});
}

double DetectorCurve::table_charge(double skew) const
{
    if (skew <= skew_.front())
        return charge_.front() + dc_ * (skew - skew_.front());
    if (skew >= skew_.back())
        return charge_.back() + dc_ * (skew - skew_.back());
    std::size_t k = segment_of(skew_, skew);
    return hermite(skew, skew_[k], skew_[k + 1], charge_[k], charge_[k + 1], m_[k], m_[k + 1]);
}

double DetectorCurve::table_slope(double skew) const
{
    if (skew < skew_.front() || skew > skew_.back())
        return dc_;
    std::size_t k = segment_of(skew_, skew);
    return hermite_slope(skew, skew_[k], skew_[k + 1], charge_[k], charge_[k + 1], m_[k], m_[k + 1]);
}

double DetectorCurve::offset(double vcp) const
{
    if (offsets_.empty())
        throw ModelError("the detector curve has no offset rows");
    if (vcp <= offsets_.front().first)
        return offsets_.front().second;
    if (vcp >= offsets_.back().first)
        return offsets_.back().second;
    auto upper = std::upper_bound(offsets_.begin(), offsets_.end(), vcp,
                                  [](double v, const std::pair<double, double>& row) { return v < row.first; });
    const auto& high = *upper;
    const auto& low = *(upper - 1);
    double t = (vcp - low.first) / (high.first - low.first);
    return low.second + t * (high.second - low.second);
}

double DetectorCurve::scale(int code, double vcp) const
{
    auto found = pumps_.find(code);
    if (found == pumps_.end())
        throw ModelError("the parameter file has no pump code " + std::to_string(code));
    return found->second.mean(vcp) / dc_;
}

double DetectorCurve::charge(int code, double skew, double vcp) const
{
    return scale(code, vcp) * (table_charge(skew) + offset(vcp) - offset(table_vcp_));
}

double DetectorCurve::slope(int code, double skew, double vcp) const
{
    return scale(code, vcp) * table_slope(skew);
}

double DetectorCurve::root(double vcp) const
{
    double target = offset(table_vcp_) - offset(vcp);
    if (target <= charge_.front())
        return skew_.front() + (target - charge_.front()) / dc_;
    if (target >= charge_.back())
        return skew_.back() + (target - charge_.back()) / dc_;

    // the rows rise strictly, so one segment brackets the root and bisection holds it there
    auto upper = std::upper_bound(charge_.begin(), charge_.end(), target);
    std::size_t k = std::min<std::size_t>(static_cast<std::size_t>(upper - charge_.begin()) - 1, charge_.size() - 2);
    double low = skew_[k];
    double high = skew_[k + 1];
    for (int i = 0; i < 100 && high - low > 1e-18; ++i) {
        double middle = 0.5 * (low + high);
        (table_charge(middle) < target ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

}  // namespace labon
