// The transistor loop's phase step re-run in the model
#pragma once

#include "parameters.hpp"

#include <optional>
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

    // The ring's measured frequency at the preset against N fref, as a fraction. When given,
    // the replay scales the model's curve so that the preset runs at N fref (1 + offset), as
    // the transistor ring did; without it the model runs on its own curve.
    std::optional<double> offset;
};

struct StepComparison {
    std::vector<double> model;  // fb minus ref at each of the transistor run's reference edges
    double mismatch_pct = 0.0;  // largest gap over the initial step
    std::size_t worst_edge = 0;
    double curve_offset = 0.0;  // the model's own curve at the preset against N fref, as a fraction
};

StepComparison compare_step(const Parameters& p, const StepRun& run, const std::vector<PhaseRecord>& transistor);

}  // namespace labon
