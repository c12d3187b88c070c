#include "linear.hpp"

#include <cmath>
#include <functional>

namespace labon {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double degrees = 180.0 / pi;
const Complex j(0.0, 1.0);

double delay(const LoopPoint& loop) { return 0.5 / loop.fref; }

// first frequency on a fine log grid where the test turns true, refined by bisection
double first_where(const std::function<bool(double)>& test, double from, double to, const char* what)
{
    const int per_decade = 400;
    int steps = static_cast<int>(std::ceil(std::log10(to / from) * per_decade));
    double step = std::pow(to / from, 1.0 / steps);
    double below = from;
    if (test(below))
        throw ModelError(std::string(what) + " lies below the analysis range");
    for (int i = 1; i <= steps; ++i) {
        double above = below * step;
        if (test(above)) {
            for (int k = 0; k < 60; ++k) {
                double middle = std::sqrt(below * above);
                (test(middle) ? above : below) = middle;
            }
            return std::sqrt(below * above);
        }
        below = above;
    }
    throw ModelError(std::string(what) + " lies above the analysis range");
}

}  // namespace

Complex filter_transimpedance(const Filter& f, double omega)
{
    Complex s = j * omega;
    Complex admittance = s * f.c1 + 1.0 / (f.r2 + 1.0 / (s * f.c2)) + 1.0 / (f.r3 + 1.0 / (s * f.c3));
    Complex divider = 1.0 / (1.0 + s * f.r3 * f.c3);
    return divider / admittance;
}

Complex open_loop(const LoopPoint& loop, double omega)
{
    Complex s = j * omega;
    Complex detector = loop.icp / (2 * pi);
    Complex oscillator = 2 * pi * loop.kvco / s;
    Complex sampling = std::exp(-s * delay(loop));
    return detector * filter_transimpedance(loop.filter, omega) * oscillator / double(loop.ratio) * sampling;
}

double open_loop_phase(const LoopPoint& loop, double omega)
{
    const Filter& f = loop.filter;
    Complex s = j * omega;
    Complex admittance = s * f.c1 + 1.0 / (f.r2 + 1.0 / (s * f.c2)) + 1.0 / (f.r3 + 1.0 / (s * f.c3));
    double input = -std::arg(admittance);
    double divider = -std::atan(omega * f.r3 * f.c3);
    double oscillator = -pi / 2;
    double sampling = -omega * delay(loop);
    return (input + divider + oscillator + sampling) * degrees;
}

LoopFigures analyse(const LoopPoint& loop)
{
    if (!(loop.icp > 0.0) || !(loop.kvco > 0.0) || loop.ratio < 1 || !(loop.fref > 0.0))
        throw ModelError("the loop needs a positive pump current, Kvco, N and reference");

    const double from = 2 * pi * 1e3;
    const double to = 2 * pi * 1e9;
    LoopFigures figures;

    double wc = first_where([&](double w) { return std::abs(open_loop(loop, w)) < 1.0; }, from, to, "the crossover");
    figures.crossover = wc / (2 * pi);
    figures.phase_margin = 180.0 + open_loop_phase(loop, wc);

    auto closed = [&](double w) {
        Complex g = open_loop(loop, w);
        return std::abs(g / (1.0 + g));
    };
    double wb = first_where([&](double w) { return closed(w) < std::sqrt(0.5); }, from, to, "the bandwidth");
    figures.bandwidth = wb / (2 * pi);

    double highest = 1.0;
    for (double w = from; w < wb; w *= 1.005)
        highest = std::max(highest, closed(w));
    figures.peaking = 20.0 * std::log10(highest);
    return figures;
}

}  // namespace labon
