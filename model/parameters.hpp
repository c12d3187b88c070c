// Loop parameters measured by the block benches at one corner
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace labon {

struct ModelError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Filter {
    double c1 = 0.0;  // F, vcp to ground
    double r2 = 0.0;  // ohm, in series with C2
    double c2 = 0.0;  // F
    double r3 = 0.0;  // ohm, vcp to vctrl
    double c3 = 0.0;  // F, vctrl to ground, the ring's input included
};

struct TuningPoint {
    double vctrl;
    double frequency;  // Hz
};

struct PumpPoint {
    double vcp;
    double up;    // A, sourced into vcp
    double down;  // A, sunk from vcp
};

// Net charge into vcp over one detector cycle at a skew (fb edge minus ref edge at the inputs)
struct DetectorPoint {
    double skew;    // s
    double charge;  // C
};

struct OffsetPoint {
    double vcp;     // V
    double skew;    // s
    double charge;  // C
};

constexpr int hold_codes = 9;     // hsel 0 to 8
constexpr int hold_mid_code = 4;

struct Parameters {
    double fref = 0.0;
    double window_low = 0.0;
    double window_high = 0.0;

    Filter filter;

    double pfd_reset = 0.0;      // s, UP and DN both high in lock
    double pfd_ref_delay = 0.0;  // s, ref edge to UP
    double pfd_fb_delay = 0.0;   // s, fb edge to DN
    double pfd_window = 0.0;     // s, UP or DN still high this long after its edge sets a flag

    double divider_delay = 0.0;                // s, counted ck edge to fb edge
    std::map<int, double> divider_first;       // N to ck periods from div_rst release to first fb edge

    std::vector<double> hold_levels;  // V, the tie at each hsel code, vlo to vhi in ladder steps
    double hold_mid = 0.0;            // V, the vmid tie the search counts at (code hold_mid_code)
    double hold_resistance = 0.0;     // ohm, the tie's output resistance

    // the tie's level for an hsel code; the codes above the table all give vhi, as in labon_cp
    double tie_level(int hsel) const;

    std::map<int, std::vector<TuningPoint>> tuning;  // band to f(vctrl), vctrl increasing
    std::map<int, std::vector<PumpPoint>> pump;      // code to currents against vcp, vcp increasing

    int detector_code = 0;                    // pump code the detector table was taken at
    double detector_vcp = 0.0;                // V, vcp held for the table
    double detector_icp = 0.0;                // A, that code's mean DC current at detector_vcp
    std::vector<DetectorPoint> detector;      // skew rising
    std::vector<OffsetPoint> detector_offset; // cycles near zero skew at other vcp, vcp rising
};

// Reads a parameter file. Any unknown, repeated, missing or unreadable entry throws ModelError.
Parameters read_parameters(const std::string& path);

// The same, from text; the name is used in messages
Parameters parse_parameters(const std::string& text, const std::string& name);

}  // namespace labon
