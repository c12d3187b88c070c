// Operating points over every N and band that holds N x fref, with their loop figures
#pragma once

#include "linear.hpp"
#include "parameters.hpp"

#include <functional>
#include <optional>
#include <set>
#include <vector>

namespace labon {

constexpr int lowest_ratio = 12;
constexpr int highest_ratio = 16;
constexpr int search_cycles = 32;  // reference cycles the band search counts fb over

// A band that holds the target inside the control window
struct Candidate {
    int ratio = 0;
    int band = 0;
    int count = 0;        // fb edges the search counts at the vmid tie
    double vctrl = 0.0;   // where the band holds the target
    double kvco = 0.0;    // Hz/V there
};

struct OperatingPoint {
    Candidate candidate;
    int code = 0;
    double icp = 0.0;           // A, the detector's dQ/ds at the root at vctrl
    double static_phase = 0.0;  // s, the root: fb minus ref where the net charge is zero
    double gain = 0.0;          // Icp R2 Kvco / N over the plan's nominal
    LoopFigures figures;
};

using CodeRule = std::function<int(const Candidate&)>;

// Loop gain Icp R2 Kvco / N against the plan's nominal parts: 70 uA, 8 kohm, 210 MHz/V, N = 14
constexpr double nominal_gain = 70e-6 * 8e3 * 210e6 / 14;

// The gain range over which the plan keeps 50 degrees and 1 to 4 MHz (the first plan review's gain sweep)
constexpr double gain_low = 0.6;
constexpr double gain_high = 1.45;

std::vector<Candidate> candidates(const Parameters& p);

// The code whose gain is nearest nominal, in ratio
int nearest_gain_code(const Parameters& p, const Candidate& candidate);

// Icp R2 Kvco / N over nominal for one code at a candidate's lock point, Icp being the
// detector's slope at its root
double gain_ratio(const Parameters& p, const Candidate& candidate, int code);

// The point the logic's table serves: the band searched to this count, so the target is the
// band's vmid frequency times 32 over the count; none where the band cannot hold it
std::optional<Candidate> counted_candidate(const Parameters& p, int band, int count);

// One table entry for several corners and the counts low to high that share it: the code whose
// gain, where it lies farthest (in ratio) from the middle of gain_low to gain_high, lies
// nearest; -1 where no corner holds any of the entry's targets
int merged_gain_code(const std::vector<Parameters>& corners, int band, int low, int high);

// Counts the band search ends on at a corner: those of every N the band holds inside the window,
// and reach either side of each
std::set<int> reachable_counts(const Parameters& p, int band, int reach);

// A count moves by about 3 % of the target; the band chosen at one end of the temperature and
// supply ranges drifts by up to about 6 % at the other, so two counts either side
constexpr int count_reach = 2;

OperatingPoint operate(const Parameters& p, const Candidate& candidate, int code);

struct Worst {
    double bandwidth_min = 0.0;
    double bandwidth_max = 0.0;
    double phase_margin_min = 0.0;
    double static_phase_max = 0.0;  // s, largest magnitude
    std::size_t at_bandwidth_min = 0;
    std::size_t at_bandwidth_max = 0;
    std::size_t at_phase_margin_min = 0;
    std::size_t at_static_phase_max = 0;
};

Worst worst_of(const std::vector<OperatingPoint>& points);

}  // namespace labon
