// Noise sources measured by the ring and loop noise decks at one corner
#pragma once

#include "parameters.hpp"

#include <map>
#include <string>
#include <vector>

namespace labon {

// A PSD against offset frequency, interpolated log-log between its points. Asking outside the
// measured span throws, so a table that stops short of the integration range cannot pass.
class Spectrum {
public:
    Spectrum() = default;
    Spectrum(std::string name, std::vector<double> frequencies, std::vector<double> values);

    double at(double frequency) const;
    double low() const { return frequencies_.front(); }
    double high() const { return frequencies_.back(); }
    const std::vector<double>& frequencies() const { return frequencies_; }

private:
    std::string name_;
    std::vector<double> frequencies_;  // Hz, rising
    std::vector<double> values_;       // not negative
};

struct RingNode {
    int count = 0;           // nodes of this kind in the ring
    double q_max = 0.0;      // C, C_node x V_swing
    double gamma_rms = 0.0;  // effective ISF, the noise's modulation folded in
    double gamma_dc = 0.0;
    Spectrum white;          // A^2/Hz into one node
    Spectrum flicker;        // A^2/Hz into one node
};

// Every PSD single-sided, SI units
struct NoiseSources {
    double ring_frequency = 0.0;  // Hz, where the ring's noise was taken
    std::map<std::string, RingNode> ring;

    double bias_gain = 0.0;  // Hz/V on the tails' filtered gate line
    Spectrum bias_voltage;   // V^2/Hz on that line

    double vctrl_gain = 0.0;  // Hz/V on vctrl, measured beside the bias gain
    Spectrum vctrl_voltage;   // V^2/Hz, open loop, pump outputs off

    double pump_on = 0.0;   // s per reference cycle in lock
    Spectrum pump_current;  // A^2/Hz into vcp with UP and DN both on

    double reference_time = 0.0;  // s rms per edge, white
    double detector_time = 0.0;
    double divider_time = 0.0;
    double output_time = 0.0;
};

// Reads a noise file. Any unknown, repeated, missing or unreadable entry throws ModelError.
NoiseSources read_noise(const std::string& path);

// The same, from text; the name is used in messages
NoiseSources parse_noise(const std::string& text, const std::string& name);

}  // namespace labon
