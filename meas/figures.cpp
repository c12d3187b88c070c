#include "figures.hpp"

#include <algorithm>
#include <cstdio>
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

    // Count back from the last reference edge to the first cycle of the final locked run
    for (std::size_t k = judged.size(); k-- > 0;) {
        std::size_t j = nearest(feedback, judged[k]);
        double error = feedback[j] - judged[k];
        bool aligned = std::fabs(error) <= window;
        bool divided = j > 0 && count_in(oscillator, feedback[j - 1], feedback[j]) == static_cast<std::size_t>(ratio);
        if (!aligned || !divided)
            break;
        result.locked_from = judged[k];
        ++result.locked_cycles;
    }

    std::vector<PhasePoint> tail(result.phase.end() - result.locked_cycles, result.phase.end());
    result.static_phase = static_phase_of(tail);
    return result;
}

namespace {

struct Line {
    double offset = 0.0;
    double slope = 0.0;
};

// Least squares of y = offset + slope x
Line fit_line(const std::vector<double>& x, const std::vector<double>& y)
{
    double n = static_cast<double>(x.size());
    double sx = 0.0, sy = 0.0, sxx = 0.0, sxy = 0.0;
    for (std::size_t i = 0; i < x.size(); ++i) {
        sx += x[i];
        sy += y[i];
        sxx += x[i] * x[i];
        sxy += x[i] * y[i];
    }
    double det = n * sxx - sx * sx;
    if (!(std::fabs(det) > 0.0))
        return {sy / n, 0.0};
    return {(sy * sxx - sx * sxy) / det, (n * sxy - sx * sy) / det};
}

struct ExponentialFit {
    double asymptote = 0.0;
    double tau = 0.0;
    double rms = 0.0;
};

// e = a + b exp(-(t - t0) / tau), tau on a log grid from two cycles to twice the span; a fit
// whose tau sits on either end of the grid is no exponential and gives nothing
std::optional<ExponentialFit> fit_exponential(const std::vector<PhasePoint>& tail)
{
    if (tail.size() < 3)
        return std::nullopt;
    std::vector<double> x, y;
    for (const PhasePoint& point : tail) {
        x.push_back(point.reference - tail.front().reference);
        y.push_back(point.error);
    }
    double period = x.back() / (x.size() - 1);
    double tau_low = 2 * period;
    double tau_high = 2 * x.back();
    const int steps = 400;
    double best_sse = INFINITY;
    ExponentialFit best;
    int best_step = -1;
    for (int k = 0; k <= steps; ++k) {
        double tau = tau_low * std::pow(tau_high / tau_low, static_cast<double>(k) / steps);
        std::vector<double> decay;
        for (double t : x)
            decay.push_back(std::exp(-t / tau));
        Line fit = fit_line(decay, y);
        double sse = 0.0;
        for (std::size_t i = 0; i < x.size(); ++i) {
            double r = y[i] - fit.offset - fit.slope * decay[i];
            sse += r * r;
        }
        if (sse < best_sse) {
            best_sse = sse;
            best = {fit.offset, tau, 0.0};
            best_step = k;
        }
    }
    if (best_step <= 0 || best_step >= steps)
        return std::nullopt;
    best.rms = std::sqrt(best_sse / x.size());
    return best;
}

}  // namespace

std::optional<StaticPhase> static_phase_of(const std::vector<PhasePoint>& tail)
{
    if (tail.size() < static_cycles)
        return std::nullopt;

    // Quiet window: the last static_cycles cycles, judged by their least-squares line
    std::vector<double> time, error;
    for (std::size_t i = tail.size() - static_cycles; i < tail.size(); ++i) {
        time.push_back(tail[i].reference);
        error.push_back(tail[i].error);
    }
    Line line = fit_line(time, error);
    StaticPhase result;
    result.window_move = line.slope * (time.back() - time.front());
    if (std::fabs(result.window_move) < quiet_move) {
        double sum = 0.0;
        for (double e : error)
            sum += e;
        result.value = sum / error.size();
        return result;
    }

    // Still moving: the asymptote of an exponential fitted to the whole locked tail, kept only
    // where the fit explains the movement and the same fit without the last quarter of the
    // tail lands within the quiet limit of it, so a tail made of more than one mode is refused
    std::optional<ExponentialFit> whole = fit_exponential(tail);
    std::vector<PhasePoint> early(tail.begin(), tail.end() - tail.size() / 4);
    std::optional<ExponentialFit> shorter = fit_exponential(early);
    if (!whole || !shorter)
        return std::nullopt;
    bool explains = whole->rms <= std::max(0.5e-12, 0.25 * std::fabs(result.window_move));
    bool stable = std::fabs(whole->asymptote - shorter->asymptote) < quiet_move;
    if (!explains || !stable)
        return std::nullopt;

    result.value = whole->asymptote;
    result.fitted = true;
    result.fit_tau = whole->tau;
    result.fit_rms = whole->rms;
    return result;
}

double mean_power(const Signal& current, double vdd, double from, double to)
{
    return -integral(current, from, to) / (to - from) * vdd;
}

// Supply power over the last whole reference cycles of a locked run, taken only while every
// cycle of the window is locked and the oscillator runs at N fref within the tolerance
LockedPower measure_locked_power(const Signal& current, double vdd, const LockResult& lock,
                                 const std::vector<double>& oscillator, int ratio, double fref, int cycles,
                                 double tolerance)
{
    if (cycles < 1 || !(fref > 0.0) || !(tolerance > 0.0))
        throw MeasureError("power window needs cycles, fref and tolerance above zero");
    if (lock.locked_cycles < cycles + 1)
        throw MeasureError("only " + std::to_string(lock.locked_cycles) + " locked cycles at the end, " +
                           std::to_string(cycles + 1) + " needed for the power window");

    LockedPower result;
    result.to = lock.phase.back().reference;
    result.from = lock.phase[lock.phase.size() - 1 - cycles].reference;
    result.frequency = mean_frequency(oscillator, result.from, result.to);
    double error = result.frequency / (ratio * fref) - 1.0;
    if (std::fabs(error) > tolerance) {
        char message[160];
        std::snprintf(message, sizeof message, "oscillator at %.6g MHz in the power window, %.4f %% from N fref",
                      result.frequency * 1e-6, error * 100);
        throw MeasureError(message);
    }
    result.power = mean_power(current, vdd, result.from, result.to);
    return result;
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

// The node is read from lead before the earlier of the two edges to lag after the later, so
// that the whole pump pulse and the detector's reset lie inside
KickResult measure_kick(const Signal& control, const std::vector<PhasePoint>& phase, double least_error,
                        double lead, double lag)
{
    if (!(least_error > 0.0) || !(lead > 0.0) || !(lag > 0.0))
        throw MeasureError("kick needs a positive error floor, lead and lag");
    KickResult result;
    double moment = 0.0, square = 0.0;
    for (const PhasePoint& point : phase) {
        if (std::fabs(point.error) < least_error)
            continue;
        double from = std::min(point.reference, point.reference + point.error) - lead;
        double to = std::max(point.reference, point.reference + point.error) + lag;
        require_span(control, from, to);
        double step = value_at(control, to) - value_at(control, from);
        ++result.edges;
        if (step * point.error > 0.0)
            ++result.agreeing;
        moment += step * point.error;
        square += point.error * point.error;
    }
    if (result.edges == 0)
        throw MeasureError("no reference edge has a phase error of " + format(least_error) + " s or more");
    result.gain = moment / square;
    return result;
}

std::vector<ChargePoint> measure_charge(const Signal& vcp, const Signal& c2top, const Signal& vctrl,
                                        const FilterCapacitors& filter, const std::vector<PhasePoint>& phase)
{
    if (!(filter.c1 > 0.0) || !(filter.c2 > 0.0) || !(filter.c3 > 0.0))
        throw MeasureError("charge needs three positive filter capacitors");
    if (phase.size() < 2)
        throw MeasureError("charge needs at least two reference edges to place the middle of each cycle");

    auto charge_at = [&](double t) {
        return filter.c1 * value_at(vcp, t) + filter.c2 * value_at(c2top, t) + filter.c3 * value_at(vctrl, t);
    };

    std::vector<ChargePoint> points;
    std::size_t last = phase.size() - 1;
    for (std::size_t k = 0; k <= last; ++k) {
        double edge = phase[k].reference;
        double before = k > 0 ? edge - phase[k - 1].reference : phase[1].reference - phase[0].reference;
        double after = k < last ? phase[k + 1].reference - edge : edge - phase[k - 1].reference;
        double from = edge - before / 2;
        double to = edge + after / 2;
        for (const Signal* signal : {&vcp, &c2top, &vctrl})
            require_span(*signal, from, to);
        points.push_back({phase[k].error, charge_at(to) - charge_at(from), value_at(vcp, edge)});
    }
    return points;
}

std::vector<PhasePoint> read_phase(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw MeasureError(path + ": cannot read");
    std::vector<PhasePoint> points;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::istringstream words(line);
        PhasePoint point;
        std::string rest;
        if (!(words >> point.reference >> point.error) || (words >> rest) || !std::isfinite(point.reference) ||
            !std::isfinite(point.error))
            throw MeasureError(path + ": line " + std::to_string(number) + " is not 'reference_time error'");
        if (!points.empty() && !(point.reference > points.back().reference))
            throw MeasureError(path + ": line " + std::to_string(number) + ": reference edges must rise in time");
        points.push_back(point);
    }
    if (points.empty())
        throw MeasureError(path + ": no reference edge");
    return points;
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
