// Output phase noise by source through the linear loop, and its integral over the jitter band
#pragma once

#include "analysis.hpp"
#include "linear.hpp"
#include "noise.hpp"

#include <array>
#include <functional>
#include <vector>

namespace labon {

constexpr double jitter_low = 10e3;   // Hz, integration band
constexpr double jitter_high = 25e6;
constexpr double ring_offset = 1e6;   // Hz, where the ring figure compares the bias line with the devices
constexpr int jitter_per_decade = 200;

enum Source { ring_source, bias_source, vctrl_source, pump_source, reference_source, buffer_source, source_count };

// reference means the reference buffer, detector and divider together
extern const std::array<const char*, source_count> source_names;

using SourceValues = std::array<double, source_count>;

// Free-running phase noise at an offset with the ring at frequency, rad^2/Hz single-sided
double ring_device_phase(const NoiseSources& n, double offset, double frequency);
double bias_line_phase(const NoiseSources& n, double offset, double frequency);

// Each source's phase noise at the output, rad^2/Hz single-sided
SourceValues output_phase(const NoiseSources& n, const LoopPoint& loop, double offset);

// Offsets from low to high, per_decade points a decade, both ends included
std::vector<double> offset_grid(double low, double high, int per_decade);

// The integral of a PSD over [low, high] on that grid, taking it as a power law between points
// (exact for a flat or 1/f^n spectrum), or as a straight line where either end is zero
double integrate(const std::function<double(double)>& psd, double low, double high, int per_decade);

struct JitterEstimate {
    SourceValues variance{};  // rad^2, jitter_low to jitter_high
    double frequency = 0.0;   // Hz, at the output

    double seconds(Source source) const;  // rms
    double total_seconds() const;
};

JitterEstimate estimate_jitter(const NoiseSources& n, const LoopPoint& loop);

// 10 log10 of the devices' over the bias line's free-running phase noise at 1 MHz, at ring_hz
double ring_bias_margin_db(const NoiseSources& n);

// The estimate with the largest total jitter; the first of equals
std::size_t worst_jitter(const std::vector<JitterEstimate>& estimates);

// The linear loop at an operating point, as the jitter estimate takes it
LoopPoint loop_at(const Parameters& p, const OperatingPoint& point);

}  // namespace labon
