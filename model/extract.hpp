// Filter values from its small-signal admittances, as the model bench measures them
#pragma once

#include "linear.hpp"
#include "parameters.hpp"

#include <string>

namespace labon {

// At each frequency: the input admittance and the current through R3 with vctrl held at AC
// ground, and the transfer from vcp to vctrl with the ring's input on vctrl
struct FilterSample {
    double frequency = 0.0;
    Complex admittance;
    Complex r3_current;
    Complex transfer;
};

struct FilterMeasurement {
    FilterSample low;   // C2 acts, R2 is small against it
    FilterSample mid;   // C2 is a short, C1 and R2 are comparable
    FilterSample high;  // near the R3 C3 pole
};

// 'name value' lines: f_low_hz, y_low_re, y_low_im, r3_low_re, r3_low_im, h_low_re, h_low_im,
// and the same for mid and high
FilterMeasurement read_filter_measurement(const std::string& path);

// Solves the network C1 || (R2 + C2) || (R3 into C3) for its five values
Filter extract_filter(const FilterMeasurement& m);

// What an ideal network would give, for tests
FilterSample ideal_sample(const Filter& f, double frequency);

}  // namespace labon
