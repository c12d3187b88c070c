// Waveforms from ngspice wrdata files, and the operations the figures need
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace labon {

struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Signal {
    std::vector<double> time;
    std::vector<double> value;
};

enum class Direction { rising, falling };

// Reads the named columns of a wrdata file written with wr_singlescale and
// wr_vecnames. Names match without regard to case, as in SPICE.
std::vector<Signal> read_wrdata(const std::string& path, const std::vector<std::string>& columns);

Signal difference(const Signal& plus, const Signal& minus);

std::vector<double> crossings(const Signal& signal, double threshold, Direction direction,
                              double hysteresis = 0.0);

double value_at(const Signal& signal, double t);
double integral(const Signal& signal, double from, double to);
double tone_amplitude(const Signal& signal, double frequency, double from, int periods);

// Times at which a phase in cycles passes each whole number, for an oscillator that a deck
// carries as its integrated phase rather than as a waveform. The phase must never fall.
std::vector<double> whole_cycles(const Signal& phase);

void require_span(const Signal& signal, double from, double to);

std::size_t nearest(const std::vector<double>& times, double t);
std::size_t count_in(const std::vector<double>& times, double after, double up_to);

std::string format(double number);

}  // namespace labon
