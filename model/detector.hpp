// The detector table checked against the deck's other cycles, and the in-loop charge against it
#pragma once

#include "parameters.hpp"

#include <string>
#include <utility>
#include <vector>

namespace labon {

enum class CheckKind { heldout, code, identical };

// One cycle of the detector deck outside the table
struct DetectorCycle {
    CheckKind kind = CheckKind::heldout;
    int code = 0;
    double vcp = 0.0;     // V
    double skew = 0.0;    // s, fb minus ref
    double charge = 0.0;  // C into vcp
};

std::vector<DetectorCycle> parse_detector_cycles(const std::string& text, const std::string& name);
std::vector<DetectorCycle> read_detector_cycles(const std::string& path);

struct DetectorFigures {
    double dc = 0.0;     // A, the table's DC current
    double slope = 0.0;  // A, dQ/ds at the root at the table's vcp and code
    double root = 0.0;   // s
    double zero = 0.0;   // C, the table's charge at zero skew
    std::vector<std::pair<double, double>> offsets;  // vcp and O(vcp)
    double heldout_error = 0.0;  // worst |model - deck| / |deck|
    std::size_t at_heldout_error = 0;
    double code0_error = 0.0;    // r_0 / r_table - 1
    double code7_error = 0.0;
    double edge_charge = 0.0;    // C, the table at zero skew less the identical edges' charge there
};

DetectorFigures check_detector(const Parameters& p, const std::vector<DetectorCycle>& cycles);

// One reference edge of the ten-cycle transistor run
struct InloopCycle {
    double error = 0.0;   // s, fb minus ref
    double charge = 0.0;  // C gained by the filter over that cycle
    double vcp = 0.0;     // V
};

std::vector<InloopCycle> parse_inloop_cycles(const std::string& text, const std::string& name);
std::vector<InloopCycle> read_inloop_cycles(const std::string& path);

struct InloopFigures {
    double slope = 0.0;        // A, least-squares charge against error
    double table_slope = 0.0;  // A, the same fit of the model's charge at those errors
};

InloopFigures check_inloop(const Parameters& p, const std::vector<InloopCycle>& cycles, int code);

// Least-squares slope of y against x; fails unless x takes two or more values
double fitted_slope(const std::vector<double>& x, const std::vector<double>& y);

}  // namespace labon
