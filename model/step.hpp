// The transistor loop's phase step re-run in the model
#pragma once

#include "parameters.hpp"

#include <string>
#include <vector>

namespace labon {

struct PhaseRecord {
    double reference;  // s, reference edge
    double error;      // s, fb minus ref
};

// 'reference_edge_time_s fb_minus_ref_s' a line, as labon_measure lock --phase-out writes it
std::vector<PhaseRecord> read_phase(const std::string& path);

struct StepRun {
    int ratio = 14;
    int band = 0;
    int code = 0;
    double vctrl = 0.0;     // V on vcp, c2top and vctrl at the start
    double release = 0.0;   // s, div_rst released
};

struct StepComparison {
    std::vector<double> model;  // fb minus ref at each of the transistor run's reference edges
    double mismatch_pct = 0.0;  // largest gap over the initial step
    std::size_t worst_edge = 0;
};

StepComparison compare_step(const Parameters& p, const StepRun& run, const std::vector<PhaseRecord>& transistor);

}  // namespace labon
