#include "jitter.hpp"

#include <cmath>
#include <sstream>

namespace labon {

namespace {

constexpr double pi = 3.14159265358979323846;

double squared(double x) { return x * x; }

// Integral of a power law through (f0, s0) and (f1, s1); a straight line where either is zero
double segment(double f0, double f1, double s0, double s1)
{
    if (!(s0 > 0.0 && s1 > 0.0))
        return 0.5 * (s0 + s1) * (f1 - f0);
    double ratio = f1 / f0;
    double exponent = std::log(s1 / s0) / std::log(ratio) + 1.0;
    if (std::fabs(exponent) < 1e-9)
        return s0 * f0 * std::log(ratio);
    return s0 * f0 * (std::pow(ratio, exponent) - 1.0) / exponent;
}

}  // namespace

const std::array<const char*, source_count> source_names = {"ring", "bias", "vctrl", "pump", "reference", "buffer"};

// The ring's own noise is taken at ring_hz and moved to another lock point f as S_phi ~ f^2,
// and the bias line's gain as K_bias ~ f. Both are assumptions of the estimate. The first holds
// where the band bank sets f through the node capacitance at fixed swing, ISF and currents, so
// that q_max goes as 1/f. The second holds where a share of the line's current moves the frequency
// by a fixed share of itself. Neither is measured at any point but ring_hz.
double ring_device_phase(const NoiseSources& n, double offset, double frequency)
{
    // Hajimiri and Lee: L = Gamma_rms^2 S_white / (2 q_max^2 w^2), flicker through Gamma_dc; S_phi = 2 L
    double omega = 2 * pi * offset;
    double sum = 0.0;
    for (const auto& [kind, node] : n.ring) {
        double current = squared(node.gamma_rms) * node.white.at(offset) + squared(node.gamma_dc) * node.flicker.at(offset);
        double level = node.count * current / (2 * squared(node.q_max) * squared(omega));
        sum += 2 * level;
    }
    return sum * squared(frequency / n.ring_frequency);
}

double bias_line_phase(const NoiseSources& n, double offset, double frequency)
{
    // frequency noise K^2 S_v in Hz^2/Hz over offset^2 is phase noise in rad^2/Hz
    double gain = n.bias_gain * frequency / n.ring_frequency;
    return squared(gain) * n.bias_voltage.at(offset) / squared(offset);
}

SourceValues output_phase(const NoiseSources& n, const LoopPoint& loop, double offset)
{
    double omega = 2 * pi * offset;
    double fref = loop.fref;
    double fout = loop.ratio * fref;
    Complex g = open_loop(loop, omega);
    double free_running = std::norm(1.0 / (1.0 + g));
    double tracked = std::norm(g / (1.0 + g));
    SourceValues s{};

    // free-running terms, high-passed by the loop
    s[ring_source] = ring_device_phase(n, offset, fout) * free_running;
    s[bias_source] = bias_line_phase(n, offset, fout) * free_running;
    s[vctrl_source] = squared(loop.kvco) * n.vctrl_voltage.at(offset) / squared(offset) * free_running;

    // the pump's current reaches vcp only for its on-time, then Z into vctrl and the same VCO path
    double current = n.pump_current.at(offset) * n.pump_on * fref;
    double vctrl = current * std::norm(filter_transimpedance(loop.filter, omega));
    s[pump_source] = squared(loop.kvco) * vctrl / squared(offset) * free_running;

    // white time noise sampled once a reference cycle: variance (2 pi fref sigma)^2 spread
    // single-sided over 0 to fref / 2, so S_phi = (2 pi fref sigma)^2 x 2 / fref at the reference
    double reference_time = squared(n.reference_time) + squared(n.detector_time) + squared(n.divider_time);
    double reference = squared(2 * pi * fref) * reference_time * 2 / fref;
    s[reference_source] = squared(loop.ratio) * reference * tracked;

    // the output buffer after the loop, sampled once an output cycle
    s[buffer_source] = squared(2 * pi * fout * n.output_time) * 2 / fout;
    return s;
}

std::vector<double> offset_grid(double low, double high, int per_decade)
{
    if (!(low > 0.0 && high > low) || per_decade < 1)
        throw ModelError("an offset grid needs 0 < low < high and a point a decade");
    int steps = static_cast<int>(std::ceil(std::log10(high / low) * per_decade));
    std::vector<double> grid;
    for (int k = 0; k <= steps; ++k)
        grid.push_back(low * std::pow(high / low, double(k) / steps));
    grid.back() = high;
    return grid;
}

double integrate(const std::function<double(double)>& psd, double low, double high, int per_decade)
{
    std::vector<double> grid = offset_grid(low, high, per_decade);
    double sum = 0.0;
    double before = psd(grid[0]);
    for (std::size_t k = 1; k < grid.size(); ++k) {
        double here = psd(grid[k]);
        sum += segment(grid[k - 1], grid[k], before, here);
        before = here;
    }
    return sum;
}

double JitterEstimate::seconds(Source source) const
{
    return std::sqrt(variance[source]) / (2 * pi * frequency);
}

double JitterEstimate::total_seconds() const
{
    double sum = 0.0;
    for (double v : variance)
        sum += v;
    return std::sqrt(sum) / (2 * pi * frequency);
}

JitterEstimate estimate_jitter(const NoiseSources& n, const LoopPoint& loop)
{
    if (!(loop.icp > 0.0) || !(loop.kvco > 0.0) || loop.ratio < 1 || !(loop.fref > 0.0))
        throw ModelError("the jitter estimate needs a positive pump current, Kvco, N and reference");
    if (n.pump_on * loop.fref >= 1.0)
        throw ModelError("pump_on_s is a whole reference period or more");

    std::vector<double> grid = offset_grid(jitter_low, jitter_high, jitter_per_decade);
    JitterEstimate estimate;
    estimate.frequency = loop.ratio * loop.fref;
    SourceValues before = output_phase(n, loop, grid[0]);
    for (std::size_t k = 1; k < grid.size(); ++k) {
        SourceValues here = output_phase(n, loop, grid[k]);
        for (int s = 0; s < source_count; ++s)
            estimate.variance[s] += segment(grid[k - 1], grid[k], before[s], here[s]);
        before = here;
    }
    return estimate;
}

double ring_bias_margin_db(const NoiseSources& n)
{
    double devices = ring_device_phase(n, ring_offset, n.ring_frequency);
    double line = bias_line_phase(n, ring_offset, n.ring_frequency);
    if (!(devices > 0.0) || !(line > 0.0)) {
        std::ostringstream what;
        what << "the ring figure needs both the devices' and the bias line's noise at 1 MHz, got " << devices
             << " and " << line << " rad^2/Hz";
        throw ModelError(what.str());
    }
    return 10.0 * std::log10(devices / line);
}

std::size_t worst_jitter(const std::vector<JitterEstimate>& estimates)
{
    if (estimates.empty())
        throw ModelError("no operating point to estimate the jitter at");
    std::size_t worst = 0;
    for (std::size_t k = 1; k < estimates.size(); ++k)
        if (estimates[k].total_seconds() > estimates[worst].total_seconds())
            worst = k;
    return worst;
}

LoopPoint loop_at(const Parameters& p, const OperatingPoint& point)
{
    LoopPoint loop;
    loop.filter = p.filter;
    loop.icp = point.icp;
    loop.kvco = point.candidate.kvco;
    loop.ratio = point.candidate.ratio;
    loop.fref = p.fref;
    return loop;
}

}  // namespace labon
