#include "analysis.hpp"

#include "curves.hpp"

#include <algorithm>
#include <cmath>
#include <set>
#include <string>

namespace labon {

std::vector<Candidate> candidates(const Parameters& p)
{
    std::vector<Candidate> found;
    for (int ratio = lowest_ratio; ratio <= highest_ratio; ++ratio) {
        double target = ratio * p.fref;
        for (const auto& [band, points] : p.tuning) {
            TuningCurve curve(points);
            auto vctrl = curve.solve(target, p.window_low, p.window_high);
            if (!vctrl)
                continue;
            Candidate candidate;
            candidate.ratio = ratio;
            candidate.band = band;
            candidate.vctrl = *vctrl;
            candidate.kvco = curve.slope(*vctrl);
            candidate.count = static_cast<int>(std::lround(search_cycles * curve.frequency(p.hold_mid) / target));
            found.push_back(candidate);
        }
    }
    return found;
}

OperatingPoint operate(const Parameters& p, const Candidate& candidate, int code)
{
    OperatingPoint point;
    point.candidate = candidate;
    point.code = code;
    DetectorCurve detector(p);
    point.static_phase = detector.root(candidate.vctrl);
    point.icp = detector.gain(code, candidate.vctrl);
    point.gain = point.icp * p.filter.r2 * candidate.kvco / candidate.ratio / nominal_gain;

    LoopPoint loop;
    loop.filter = p.filter;
    loop.icp = point.icp;
    loop.kvco = candidate.kvco;
    loop.ratio = candidate.ratio;
    loop.fref = p.fref;
    point.figures = analyse(loop);
    return point;
}

double gain_ratio(const Parameters& p, const Candidate& candidate, int code)
{
    double icp = DetectorCurve(p).gain(code, candidate.vctrl);
    return icp * p.filter.r2 * candidate.kvco / candidate.ratio / nominal_gain;
}

int nearest_gain_code(const Parameters& p, const Candidate& candidate)
{
    int best = -1;
    double distance = 0.0;
    for (const auto& entry : p.pump) {
        double away = std::fabs(std::log(gain_ratio(p, candidate, entry.first)));
        if (best < 0 || away < distance) {
            best = entry.first;
            distance = away;
        }
    }
    return best;
}

std::optional<Candidate> counted_candidate(const Parameters& p, int band, int count)
{
    auto found = p.tuning.find(band);
    if (found == p.tuning.end() || count <= 0)
        return std::nullopt;
    TuningCurve curve(found->second);
    double target = curve.frequency(p.hold_mid) * search_cycles / count;
    auto vctrl = curve.solve(target, p.window_low, p.window_high);
    if (!vctrl)
        return std::nullopt;
    Candidate candidate;
    candidate.band = band;
    candidate.count = count;
    candidate.vctrl = *vctrl;
    candidate.kvco = curve.slope(*vctrl);
    candidate.ratio = static_cast<int>(std::lround(target / p.fref));
    return candidate;
}

std::set<int> reachable_counts(const Parameters& p, int band, int reach)
{
    std::set<int> counts;
    for (const Candidate& candidate : candidates(p))
        if (candidate.band == band)
            for (int step = -reach; step <= reach; ++step)
                counts.insert(candidate.count + step);
    return counts;
}

namespace {

// The worst gain error of a code over the corners and the counts low to high, in ratio from the
// centre of the gain window; negative where no corner holds any of those counts
double worst_gain_error(const std::vector<Parameters>& corners, const std::vector<std::set<int>>& allowed, int band,
                        int low, int high, int code)
{
    const double gain_centre = std::sqrt(gain_low * gain_high);
    double worst = -1.0;
    for (std::size_t k = 0; k < corners.size(); ++k) {
        const Parameters& p = corners[k];
        for (int count = low; count <= high; ++count) {
            if (!allowed.empty() && !allowed[k].count(count))
                continue;
            auto candidate = counted_candidate(p, band, count);
            if (!candidate)
                continue;
            if (!p.pump.count(code))
                throw ModelError("a corner's parameters have no pump code " + std::to_string(code));
            worst = std::max(worst, std::fabs(std::log(gain_ratio(p, *candidate, code) / gain_centre)));
        }
    }
    return worst;
}

}  // namespace

int merged_gain_code(const std::vector<Parameters>& corners, int band, int low, int high)
{
    // Only the counts the search can end on at each corner judge the entry: those of the N the band
    // holds there, and count_reach either side for the drift since the search. Where none of the
    // entry's counts is reachable at any corner, every count the band can hold judges it.
    std::vector<std::set<int>> allowed;
    for (const Parameters& p : corners)
        allowed.push_back(reachable_counts(p, band, count_reach));
    bool reachable = false;
    for (const Parameters& p : corners)
        for (int count = low; count <= high; ++count)
            reachable = reachable || (allowed[&p - &corners[0]].count(count) && counted_candidate(p, band, count));
    if (!reachable)
        allowed.clear();

    int best = -1;
    double best_worst = 0.0;
    for (int code = 0; code <= 7; ++code) {
        double worst = worst_gain_error(corners, allowed, band, low, high, code);
        if (worst < 0.0)
            return -1;
        if (best < 0 || worst < best_worst) {
            best = code;
            best_worst = worst;
        }
    }
    return best;
}

Worst worst_of(const std::vector<OperatingPoint>& points)
{
    if (points.empty())
        throw ModelError("no band holds any N x fref inside the control window");
    Worst worst;
    for (std::size_t i = 0; i < points.size(); ++i) {
        const LoopFigures& f = points[i].figures;
        if (i == 0 || f.bandwidth < worst.bandwidth_min) {
            worst.bandwidth_min = f.bandwidth;
            worst.at_bandwidth_min = i;
        }
        if (i == 0 || f.bandwidth > worst.bandwidth_max) {
            worst.bandwidth_max = f.bandwidth;
            worst.at_bandwidth_max = i;
        }
        if (i == 0 || f.phase_margin < worst.phase_margin_min) {
            worst.phase_margin_min = f.phase_margin;
            worst.at_phase_margin_min = i;
        }
        double phase = std::fabs(points[i].static_phase);
        if (i == 0 || phase > worst.static_phase_max) {
            worst.static_phase_max = phase;
            worst.at_static_phase_max = i;
        }
    }
    return worst;
}

}  // namespace labon
