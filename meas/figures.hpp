// Figures computed from waveforms: lock count, power, frequency, reference spur
#pragma once

#include "waveform.hpp"

#include <optional>
#include <string>
#include <vector>

namespace labon {

struct PhasePoint {
    double reference;
    double error;
};

// Static phase error of a locked tail: the mean of a quiet window, or the asymptote of an
// exponential fitted to a tail that still moves
struct StaticPhase {
    double value = 0.0;
    double window_move = 0.0;
    bool fitted = false;
    double fit_tau = 0.0;
    double fit_rms = 0.0;
};

struct LockResult {
    int locked_cycles = 0;
    double locked_from = 0.0;
    double last_phase_error = 0.0;
    std::optional<StaticPhase> static_phase;
    std::vector<PhasePoint> phase;
};

struct LockedPower {
    double power = 0.0;
    double from = 0.0;
    double to = 0.0;
    double frequency = 0.0;
};

struct SpurResult {
    double ripple = 0.0;
    double spur_dbc = 0.0;
};

// cycles at the end of a locked run that the static phase error is taken over
constexpr int static_cycles = 20;

// a window whose least-squares line moves more than this is still settling
constexpr double quiet_move = 2e-12;

LockResult measure_lock(const std::vector<double>& reference, const std::vector<double>& feedback,
                        const std::vector<double>& oscillator, int ratio, double window, double data_end);

std::optional<StaticPhase> static_phase_of(const std::vector<PhasePoint>& tail);

double mean_power(const Signal& current, double vdd, double from, double to);
LockedPower measure_locked_power(const Signal& current, double vdd, const LockResult& lock,
                                 const std::vector<double>& oscillator, int ratio, double fref, int cycles,
                                 double tolerance);
double mean_frequency(const std::vector<double>& edges, double from, double to);
SpurResult measure_spur(const Signal& control, double fref, double kvco, double from, double to);

// Steps of a control node across each reference edge whose phase error is at least a floor:
// the share that move the node the way that corrects the error (up for a late fb), and the
// least-squares step per second of error
struct KickResult {
    int edges = 0;
    int agreeing = 0;
    double gain = 0.0;
};

KickResult measure_kick(const Signal& control, const std::vector<PhasePoint>& phase, double least_error,
                        double lead, double lag);

// Loop filter charge C1 vcp + C2 c2top + C3 vctrl gained across each reference edge, from the
// middle of the cycle before it to the middle of the cycle after it, where no pump pulse flows;
// the cycle is taken from the neighbouring edges, and vcp is read at the edge
struct FilterCapacitors {
    double c1 = 0.0;
    double c2 = 0.0;
    double c3 = 0.0;
};

struct ChargePoint {
    double error;
    double charge;
    double vcp;
};

std::vector<ChargePoint> measure_charge(const Signal& vcp, const Signal& c2top, const Signal& vctrl,
                                        const FilterCapacitors& filter, const std::vector<PhasePoint>& phase);

// "reference_time error" lines, as lock --phase-out writes them
std::vector<PhasePoint> read_phase(const std::string& path);

struct TuningPoint {
    int band;
    double vctrl;
    double frequency;
};

struct Preset {
    int band = 0;
    double vctrl = 0.0;
    double kvco = 0.0;
};

std::vector<TuningPoint> read_tuning(const std::string& path);
Preset choose_preset(const std::vector<TuningPoint>& points, double target, double vmid);

}  // namespace labon
