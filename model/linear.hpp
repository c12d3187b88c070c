// Linear loop: exact filter network, pump, VCO and the PFD's sampling delay
#pragma once

#include "parameters.hpp"

#include <complex>

namespace labon {

using Complex = std::complex<double>;

struct LoopPoint {
    Filter filter;
    double icp = 0.0;    // A, mean of UP and DN at the lock point
    double kvco = 0.0;   // Hz/V at the lock point
    int ratio = 0;       // N
    double fref = 0.0;   // Hz; the sampling delay is half its period
};

struct LoopFigures {
    double crossover = 0.0;     // Hz, |G| = 1
    double phase_margin = 0.0;  // degrees
    double bandwidth = 0.0;     // Hz, closed loop -3 dB, output phase over reference phase
    double peaking = 0.0;       // dB
};

// Impedance from the pump current into vcp to the voltage on vctrl
Complex filter_transimpedance(const Filter& filter, double omega);

// Open-loop gain G(j omega), every term as written:
//   Icp / 2 pi  *  Z(j omega)  *  2 pi Kvco / j omega  /  N  *  exp(-j omega T / 2)
Complex open_loop(const LoopPoint& loop, double omega);

// Phase of G in degrees, summed term by term so it never wraps
double open_loop_phase(const LoopPoint& loop, double omega);

LoopFigures analyse(const LoopPoint& loop);

}  // namespace labon
