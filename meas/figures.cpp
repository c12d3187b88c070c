#include "figures.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>
#include <string>

namespace labon {

LockResult measure_lock(const std::vector<double>& reference, const std::vector<double>& feedback,
                        const std::vector<double>& oscillator, int ratio, double window, double data_end)
{
    if (feedback.empty())
        throw MeasureError("no feedback edge");

    // Judge only reference edges whose whole window lies inside the data, so an fb edge
    // that would land after the end of the run is never mistaken for a missing one
    std::vector<double> judged;
    for (double t : reference)
        if (t + window <= data_end)
            judged.push_back(t);
    if (judged.empty())
        throw MeasureError("no reference edge ends its window inside the data");

    LockResult result;
    for (double t : judged)
        result.phase.push_back({t, feedback[nearest(feedback, t)] - t});
    result.last_phase_error = result.phase.back().error;

    // Count back from the last reference edge; the static phase is the mean of the final
    // settled cycles, so an early overshoot inside the window does not bias it
    double sum = 0.0;
    for (std::size_t k = judged.size(); k-- > 0;) {
        std::size_t j = nearest(feedback, judged[k]);
        double error = feedback[j] - judged[k];
        bool aligned = std::fabs(error) <= window;
        bool divided = j > 0 && count_in(oscillator, feedback[j - 1], feedback[j]) == static_cast<std::size_t>(ratio);
        if (!aligned || !divided)
            break;
        if (result.locked_cycles < static_cycles)
            sum += error;
        ++result.locked_cycles;
    }

    if (result.locked_cycles > 0)
        result.static_phase = sum / std::min(result.locked_cycles, static_cycles);
    return result;
}

double mean_power(const Signal& current, double vdd, double from, double to)
{
    return -integral(current, from, to) / (to - from) * vdd;
}

double mean_frequency(const std::vector<double>& edges, double from, double to)
{
    std::vector<double> inside;
    for (double t : edges)
        if (t >= from && t <= to)
            inside.push_back(t);
    if (inside.size() < 2)
        throw MeasureError("fewer than two edges in the window, found " + std::to_string(inside.size()));
    return static_cast<double>(inside.size() - 1) / (inside.back() - inside.front());
}

SpurResult measure_spur(const Signal& control, double fref, double kvco, double from, double to)
{
    if (!(fref > 0.0) || !(kvco > 0.0))
        throw MeasureError("fref and kvco must be positive");

    require_span(control, from, to);

    // A window a hair short of a whole period still counts that period
    int periods = static_cast<int>(std::floor((to - from) * fref + 1e-6));

    SpurResult result;
    result.ripple = tone_amplitude(control, fref, from, periods);
    if (!(result.ripple > 0.0))
        throw MeasureError("no component at the reference frequency");

    // Narrowband FM: each sideband is half the modulation index
    result.spur_dbc = 20.0 * std::log10(kvco * result.ripple / (2.0 * fref));
    return result;
}

// Tuning table: one "band vctrl freq_mhz" line a point
std::vector<TuningPoint> read_tuning(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw MeasureError(path + ": cannot read");
    std::vector<TuningPoint> points;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::istringstream words(line);
        TuningPoint point;
        std::string rest;
        if (!(words >> point.band >> point.vctrl >> point.frequency) || (words >> rest) || point.band < 0 ||
            !std::isfinite(point.vctrl) || !(point.frequency > 0.0))
            throw MeasureError(path + ": line " + std::to_string(number) + " is not 'band vctrl freq_mhz'");
        points.push_back(point);
    }
    if (points.empty())
        throw MeasureError(path + ": no tuning points");
    return points;
}

// Each band's curve is taken piecewise linear in vctrl. Of the bands that reach the target
// inside their measured span, the one whose vctrl lies nearest vmid is kept.
Preset choose_preset(const std::vector<TuningPoint>& points, double target, double vmid)
{
    std::map<int, std::vector<TuningPoint>> bands;
    for (const TuningPoint& point : points)
        bands[point.band].push_back(point);

    bool found = false;
    Preset best;
    for (auto& [band, curve] : bands) {
        std::sort(curve.begin(), curve.end(),
                  [](const TuningPoint& a, const TuningPoint& b) { return a.vctrl < b.vctrl; });
        for (std::size_t i = 1; i < curve.size(); ++i) {
            const TuningPoint& low = curve[i - 1];
            const TuningPoint& high = curve[i];
            double lo = std::min(low.frequency, high.frequency);
            double hi = std::max(low.frequency, high.frequency);
            if (target < lo || target > hi || high.vctrl == low.vctrl || high.frequency == low.frequency)
                continue;
            double slope = (high.frequency - low.frequency) / (high.vctrl - low.vctrl);
            double vctrl = low.vctrl + (target - low.frequency) / slope;
            if (!found || std::fabs(vctrl - vmid) < std::fabs(best.vctrl - vmid)) {
                best = {band, vctrl, slope};
                found = true;
            }
        }
    }
    if (!found)
        throw MeasureError("no band reaches " + std::to_string(target) + " MHz");
    return best;
}

}  // namespace labon
