// Known-answer tests for labon_measure: usage is test_measure BIN CASES_DIR WORK_DIR
#include "figures.hpp"
#include "waveform.hpp"

#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <string>
#include <vector>

using namespace labon;

namespace {

std::string binary;
std::string cases;
std::string work;

int passed = 0;
int failed = 0;

void check(bool ok, const std::string& name, const std::string& detail = "")
{
    if (ok) {
        ++passed;
        std::printf("PASS %s\n", name.c_str());
    } else {
        ++failed;
        std::printf("FAIL %s %s\n", name.c_str(), detail.c_str());
    }
}

void check_near(double value, double expected, double tolerance, const std::string& name)
{
    char detail[160];
    std::snprintf(detail, sizeof detail, "got %.9g, expected %.9g +- %.3g", value, expected, tolerance);
    check(std::isfinite(value) && std::fabs(value - expected) <= tolerance, name, detail);
}

// Synthetic waveforms

const double vdd = 1.8;
const double rise = 100e-12;

struct Transition {
    double time;
    bool up;
};

// Square wave from its rising edges, falling halfway to the next one
std::vector<Transition> square(const std::vector<double>& rising)
{
    std::vector<Transition> transitions;
    for (std::size_t i = 0; i < rising.size(); ++i) {
        transitions.push_back({rising[i], true});
        double next = i + 1 < rising.size() ? rising[i + 1] : rising[i] + 2 * (rising[i] - rising[i - 1]);
        transitions.push_back({0.5 * (rising[i] + next), false});
    }
    return transitions;
}

// Logic level with linear edges of the given rise time centred on each transition
double level(const std::vector<Transition>& transitions, double t)
{
    double value = 0.0;
    for (const Transition& edge : transitions) {
        double start = edge.time - rise / 2;
        if (t < start)
            break;
        double target = edge.up ? vdd : 0.0;
        double from = edge.up ? 0.0 : vdd;
        value = t >= edge.time + rise / 2 ? target : from + (target - from) * (t - start) / rise;
    }
    return value;
}

std::vector<double> grid(double end, double step)
{
    std::vector<double> time;
    for (long k = 0; k * step <= end * (1 + 1e-12); ++k)
        time.push_back(k * step);
    return time;
}

void write_table(const std::string& path, const std::vector<std::string>& names,
                 const std::vector<double>& time, const std::vector<std::vector<double>>& columns)
{
    std::FILE* out = std::fopen(path.c_str(), "w");
    std::fprintf(out, " %-15s", "time");
    for (const std::string& name : names)
        std::fprintf(out, " %-15s", name.c_str());
    std::fprintf(out, "\n");
    for (std::size_t i = 0; i < time.size(); ++i) {
        std::fprintf(out, " %.8e ", time[i]);
        for (const std::vector<double>& column : columns)
            std::fprintf(out, " %.8e ", column[i]);
        std::fprintf(out, "\n");
    }
    std::fclose(out);
}

std::vector<double> sample(const std::vector<double>& time, const std::function<double(double)>& f)
{
    std::vector<double> values;
    for (double t : time)
        values.push_back(f(t));
    return values;
}

// Running the tool

struct Run {
    int status = -1;
    std::string out;
    std::string err;
    std::map<std::string, double> figures;

    bool has(const std::string& name) const { return figures.count(name) > 0; }
    double figure(const std::string& name) const { return has(name) ? figures.at(name) : NAN; }
};

std::string read_text(const std::string& path)
{
    std::ifstream file(path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

Run run(const std::vector<std::string>& arguments)
{
    std::string command = "'" + binary + "'";
    for (const std::string& argument : arguments)
        command += " '" + argument + "'";
    std::string err_path = work + "/stderr.txt";
    command += " 2>'" + err_path + "'";

    Run result;
    std::FILE* pipe = popen(command.c_str(), "r");
    char buffer[512];
    while (std::fgets(buffer, sizeof buffer, pipe))
        result.out += buffer;
    int status = pclose(pipe);
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    result.err = read_text(err_path);

    std::istringstream lines(result.out);
    std::string line;
    while (std::getline(lines, line)) {
        std::size_t equals = line.find(" = ");
        if (equals != std::string::npos)
            result.figures[line.substr(0, equals)] = std::strtod(line.c_str() + equals + 3, nullptr);
    }
    return result;
}

void check_refused(const std::vector<std::string>& arguments, const std::string& name)
{
    Run result = run(arguments);
    check(result.status != 0, name + " exits non-zero");
    check(result.out.empty() && !result.err.empty(), name + " prints only an error",
          "stdout '" + result.out + "' stderr '" + result.err + "'");
}

// Lock

const double ref_period = 20e-9;
const double first_ref = 5e-9;

struct LockCase {
    int ratio = 14;
    int cycles = 12;
    double offset = 0.2e-9;
    double last_offset = NAN;
    int early_cycles = 0;
    double early_offset = 0.0;
    int odd_cycle = -1;
    int odd_count = 0;
    double tail = 5e-9;
    bool inverted = false;
    std::vector<double> offsets;
};

std::vector<double> lock_reference(const LockCase& c)
{
    std::vector<double> edges;
    for (int k = 0; k < c.cycles; ++k)
        edges.push_back(first_ref + k * ref_period);
    return edges;
}

std::vector<double> lock_feedback(const LockCase& c)
{
    std::vector<double> edges;
    for (int k = 0; k < c.cycles; ++k) {
        bool last = k == c.cycles - 1 && std::isfinite(c.last_offset);
        double offset = last ? c.last_offset : k < c.early_cycles ? c.early_offset : c.offset;
        if (!c.offsets.empty())
            offset = c.offsets[k];
        edges.push_back(first_ref + k * ref_period + offset);
    }
    return edges;
}

// Each fb edge follows a VCO edge by 0.3 ns, with the cycle's count spread evenly
// over the fb period that ends there
std::vector<double> lock_oscillator(const LockCase& c, const std::vector<double>& feedback)
{
    std::vector<double> edges;
    for (int k = 0; k < c.cycles; ++k) {
        int count = k == c.odd_cycle ? c.odd_count : c.ratio;
        double period = k > 0 ? feedback[k] - feedback[k - 1] : ref_period;
        for (int j = count - 1; j >= 0; --j)
            edges.push_back(feedback[k] - 0.3e-9 - j * period / count);
    }
    return edges;
}

struct LockEdges {
    std::vector<double> ref, fb, vco, time;
};

LockEdges lock_edges(const LockCase& c)
{
    LockEdges edges;
    edges.ref = lock_reference(c);
    edges.fb = lock_feedback(c);
    edges.vco = lock_oscillator(c, edges.fb);
    edges.time = grid(edges.ref.back() + c.tail, 10e-12);
    return edges;
}

std::string write_lock_case(const std::string& name, const LockCase& c,
                            const std::function<double(double)>& current = nullptr)
{
    LockEdges waves = lock_edges(c);
    const std::vector<double>& ref = waves.ref;
    const std::vector<double>& fb = waves.fb;
    const std::vector<double>& vco = waves.vco;
    const std::vector<double>& time = waves.time;
    auto column = [&](const std::vector<double>& edges) {
        std::vector<Transition> transitions = square(edges);
        return sample(time, [&](double t) {
            double v = level(transitions, t);
            return c.inverted ? vdd - v : v;
        });
    };

    std::string path = work + "/" + name + ".txt";
    if (current)
        write_table(path, {"v(ref)", "v(fb)", "v(xpll.ck)", "i(vdd)"}, time,
                    {column(ref), column(fb), column(vco), sample(time, current)});
    else
        write_table(path, {"v(ref)", "v(fb)", "v(xpll.ck)"}, time, {column(ref), column(fb), column(vco)});
    return path;
}

// The same case with the oscillator as its phase in cycles, passing k + 0.5 at its k-th edge so
// that a whole number falls midway between edges, as a deck's integrated phase would
std::string write_phase_case(const std::string& name, const LockCase& c, bool falling = false)
{
    LockEdges waves = lock_edges(c);
    const std::vector<double>& vco = waves.vco;
    std::vector<double> phase = sample(waves.time, [&](double t) {
        auto after = std::upper_bound(vco.begin(), vco.end(), t);
        std::size_t k = after - vco.begin();
        double period = vco[1] - vco[0];
        if (k == 0)
            return 0.5 - (vco[0] - t) / period;
        if (k == vco.size())
            return vco.size() - 0.5 + (t - vco.back()) / period;
        return k - 0.5 + (t - vco[k - 1]) / (vco[k] - vco[k - 1]);
    });
    if (falling)
        phase[phase.size() / 2] -= 2.0;

    auto column = [&](const std::vector<double>& edges) {
        std::vector<Transition> transitions = square(edges);
        return sample(waves.time, [&](double t) { return level(transitions, t); });
    };
    std::string path = work + "/" + name + ".txt";
    write_table(path, {"v(ref)", "v(fb)", "v(ph)"}, waves.time, {column(waves.ref), column(waves.fb), phase});
    return path;
}

std::vector<std::string> lock_arguments(const std::string& path, int ratio)
{
    return {"lock", path, "--ref", "v(ref)", "--fb", "v(fb)", "--vco", "v(xpll.ck)",
            "--n", std::to_string(ratio), "--vth", "0.9"};
}

void test_lock()
{
    // fb lags by 0.2 ns, one cycle with N+1 VCO edges
    LockCase lag;
    lag.odd_cycle = 4;
    lag.odd_count = 15;
    std::string lag_path = write_lock_case("lock_lag", lag);
    std::vector<std::string> arguments = lock_arguments(lag_path, 14);
    arguments.insert(arguments.end(), {"--phase-out", work + "/lock_lag_phase.txt"});
    Run result = run(arguments);
    check(result.status == 0, "lock lag runs", result.err);
    check_near(result.figure("locked_cycles"), 7, 0, "lock lag counts cycles after the N+1 cycle");
    check_near(result.figure("phase_err_last_ps"), 200, 0.5, "lock lag phase error is +200 ps");
    check_near(result.figure("locked_from_us"), (first_ref + 5 * ref_period) * 1e6, 1e-9,
               "lock lag locked run starts after the N+1 cycle");
    check(!result.has("static_phase_ps"), "lock lag with 7 locked cycles prints no static phase");

    std::ifstream phase(work + "/lock_lag_phase.txt");
    std::vector<std::pair<double, double>> points;
    double t_ref = 0.0;
    double error = 0.0;
    while (phase >> t_ref >> error)
        points.push_back({t_ref, error});
    check(points.size() == 12, "lock phase file has one line a ref edge",
          "found " + std::to_string(points.size()));
    bool all_lag = !points.empty();
    for (std::size_t k = 0; k < points.size(); ++k)
        all_lag = all_lag && std::fabs(points[k].first - (first_ref + k * ref_period)) < 1e-13 &&
                  std::fabs(points[k].second - 0.2e-9) < 1e-13;
    check(all_lag, "lock phase file holds ref times and +0.2 ns errors");

    // The same case with the oscillator given as its phase
    std::vector<std::string> by_phase = {"lock", write_phase_case("lock_lag_phase", lag), "--ref", "v(ref)", "--fb",
                                         "v(fb)", "--vco-phase", "v(ph)", "--n", "14", "--vth", "0.9"};
    result = run(by_phase);
    check(result.status == 0, "lock from a phase column runs", result.err);
    check_near(result.figure("locked_cycles"), 7, 0, "lock from a phase column counts cycles after the N+1 cycle");
    check_near(result.figure("phase_err_last_ps"), 200, 0.5, "lock from a phase column phase error is +200 ps");
    by_phase[1] = write_phase_case("lock_phase_falls", lag, true);
    check_refused(by_phase, "lock from a phase column that falls");
    std::vector<std::string> both = lock_arguments(lag_path, 14);
    both.insert(both.end(), {"--vco-phase", "v(xpll.ck)"});
    check_refused(both, "lock with both --vco and --vco-phase");

    // Wrong ratio: no cycle holds 15 edges except the odd one
    result = run(lock_arguments(lag_path, 15));
    check_near(result.figure("locked_cycles"), 0, 0, "lock with the wrong N counts nothing");
    check(result.status == 0 && !result.has("static_phase_ps"), "lock with nothing locked prints no static phase");

    // fb leads by 0.2 ns, one cycle with N-1 VCO edges
    LockCase lead;
    lead.offset = -0.2e-9;
    lead.odd_cycle = 6;
    lead.odd_count = 13;
    result = run(lock_arguments(write_lock_case("lock_lead", lead), 14));
    check_near(result.figure("locked_cycles"), 5, 0, "lock lead counts cycles after the N-1 cycle");
    check_near(result.figure("phase_err_last_ps"), -200, 0.5, "lock lead phase error is -200 ps");

    // Last fb edge 0.7 ns late
    LockCase late;
    late.last_offset = 0.7e-9;
    std::string late_path = write_lock_case("lock_last_late", late);
    result = run(lock_arguments(late_path, 14));
    check(result.status == 0, "lock last late runs", result.err);
    check_near(result.figure("locked_cycles"), 0, 0, "lock last cycle out of window counts 0");
    check_near(result.figure("phase_err_last_ps"), 700, 0.5, "lock last late phase error is +700 ps");
    check(!result.has("static_phase_ps"), "lock last late prints no static phase");
    check(result.err.find("static_phase_ps is not printed") != std::string::npos,
          "lock last late says why there is no static phase");

    // Same file with a 1 ns window: every cycle but the first counts
    arguments = lock_arguments(late_path, 14);
    arguments.insert(arguments.end(), {"--window", "1e-9"});
    result = run(arguments);
    check_near(result.figure("locked_cycles"), 11, 0, "lock wide window counts all judged cycles");

    // 0.4 ns for ten cycles, then 0.2 ns for twenty: the static phase is the final twenty's
    LockCase settling;
    settling.cycles = 30;
    settling.early_cycles = 10;
    settling.early_offset = 0.4e-9;
    result = run(lock_arguments(write_lock_case("lock_settling", settling), 14));
    check_near(result.figure("locked_cycles"), 29, 0, "lock settling counts every cycle after the first");
    check_near(result.figure("static_phase_ps"), 200, 0.5, "lock static phase is the mean of the last 20 cycles");
    check_near(result.figure("static_phase_fitted"), 0, 0, "lock quiet tail is not fitted");
    check_near(result.figure("static_phase_window_move_ps"), 0, 0.2, "lock quiet tail does not move");

    // The same leading by 0.2 ns after 0.4 ns
    LockCase settling_lead = settling;
    settling_lead.offset = -0.2e-9;
    settling_lead.early_offset = -0.4e-9;
    result = run(lock_arguments(write_lock_case("lock_settling_lead", settling_lead), 14));
    check_near(result.figure("static_phase_ps"), -200, 0.5, "lock static phase keeps a lead's sign");

    // Exponential tails toward -60 ps and +60 ps (tau 15 cycles): the window still moves,
    // so the figure is the fitted asymptote, not the window's mean
    for (double sign : {-1.0, 1.0}) {
        LockCase tail;
        tail.cycles = 40;
        for (int k = 0; k < tail.cycles; ++k)
            tail.offsets.push_back(sign * (60e-12 - 300e-12 * std::exp(-k / 15.0)));
        std::string label = sign < 0 ? "toward -60 ps" : "toward +60 ps";
        result = run(lock_arguments(write_lock_case(sign < 0 ? "lock_tail_lead" : "lock_tail_lag", tail), 14));
        check(result.status == 0, "lock tail " + label + " runs", result.err);
        check_near(result.figure("static_phase_fitted"), 1, 0, "lock tail " + label + " is fitted");
        check_near(result.figure("static_phase_ps"), sign * 60, 1.0, "lock tail " + label + " asymptote");
        check_near(result.figure("static_phase_fit_tau_ns"), 15 * 20, 15, "lock tail " + label + " time constant");
        check(std::fabs(result.figure("static_phase_window_move_ps")) > 2,
              "lock tail " + label + " window moves more than 2 ps");
    }

    // Two modes (tau 4 and 25 cycles) toward -50 ps: one exponential extrapolates differently
    // with and without the last quarter, so no figure
    LockCase modes;
    modes.cycles = 40;
    for (int k = 0; k < modes.cycles; ++k)
        modes.offsets.push_back(-50e-12 + 200e-12 * std::exp(-k / 4.0) + 150e-12 * std::exp(-k / 25.0));
    result = run(lock_arguments(write_lock_case("lock_tail_modes", modes), 14));
    check(result.status == 0 && !result.has("static_phase_ps"), "lock two-mode tail prints no static phase");

    // A straight ramp of 0.5 ps a cycle fits no exponential inside the grid: no figure
    LockCase ramp;
    ramp.cycles = 40;
    for (int k = 0; k < ramp.cycles; ++k)
        ramp.offsets.push_back(-100e-12 + 0.5e-12 * k);
    result = run(lock_arguments(write_lock_case("lock_tail_ramp", ramp), 14));
    check(result.status == 0 && !result.has("static_phase_ps"), "lock ramp tail prints no static phase");

    // Library level: too short a tail has no static phase
    std::vector<PhasePoint> short_tail;
    for (int k = 0; k < static_cycles - 1; ++k)
        short_tail.push_back({k * ref_period, 1e-10});
    check(!static_phase_of(short_tail).has_value(), "static phase needs a whole window");

    // Last fb edge 0.7 ns early
    LockCase early;
    early.last_offset = -0.7e-9;
    result = run(lock_arguments(write_lock_case("lock_last_early", early), 14));
    check_near(result.figure("locked_cycles"), 0, 0, "lock last early counts 0");
    check_near(result.figure("phase_err_last_ps"), -700, 0.5, "lock last early phase error is -700 ps");

    // Run ends 0.1 ns after the last ref edge: that edge cannot be judged yet
    LockCase cut;
    cut.tail = 0.1e-9;
    result = run(lock_arguments(write_lock_case("lock_cut", cut), 14));
    check_near(result.figure("locked_cycles"), 10, 0, "lock skips a ref edge too close to the end");
    check_near(result.figure("phase_err_last_ps"), 200, 0.5, "lock cut phase error from the last judged edge");

    // Falling edges of the inverted signals give the same answer
    LockCase inverted = lag;
    inverted.inverted = true;
    arguments = lock_arguments(write_lock_case("lock_inverted", inverted), 14);
    arguments.insert(arguments.end(), {"--edge", "falling"});
    result = run(arguments);
    check_near(result.figure("locked_cycles"), 7, 0, "lock on falling edges");
    check_near(result.figure("phase_err_last_ps"), 200, 0.5, "lock on falling edges keeps the sign");

    // Library level, both orders of the nearest fb edge
    LockResult near_after = measure_lock({10, 20}, {9.0, 19.4, 20.3}, {10, 13, 16, 19}, 4, 0.5, 30);
    check_near(near_after.last_phase_error, 0.3, 1e-12, "lock picks the nearer fb edge after ref");
    LockResult near_before = measure_lock({10, 20}, {9.0, 19.7, 20.6}, {10, 13, 16, 19}, 4, 0.5, 30);
    check_near(near_before.last_phase_error, -0.3, 1e-12, "lock picks the nearer fb edge before ref");
    check_near(near_before.locked_cycles, 1, 0, "lock counts the period ending at the chosen fb edge");
}

// Power

void test_power()
{
    std::string constant = cases + "/power_const.txt";
    Run result = run({"power", constant, "--current", "i(vdd)", "--vdd", "1.8", "--from", "0", "--to", "1e-8"});
    check(result.status == 0, "power constant runs", result.err);
    check_near(result.figure("power_mw"), 3.6, 1e-6, "power constant -2 mA at 1.8 V is 3.6 mW");

    result = run({"power", constant, "--current", "I(VDD)", "--vdd", "1.8", "--from", "2e-9", "--to", "3e-9"});
    check_near(result.figure("power_mw"), 3.6, 1e-6, "power window across a repeated time point");

    // Ramp from -1 mA to -3 mA on a grid that crowds toward the end, so a plain
    // sample mean would be wrong
    double span = 100e-9;
    std::vector<double> time;
    for (int k = 0; k <= 200; ++k)
        time.push_back(span * std::sqrt(k / 200.0));
    std::vector<double> current = sample(time, [&](double t) { return -(1e-3 + 2e-3 * t / span); });
    std::string ramp = work + "/power_ramp.txt";
    write_table(ramp, {"i(vdd)"}, time, {current});

    result = run({"power", ramp, "--current", "i(vdd)", "--vdd", "1.8", "--from", "0", "--to", "1e-7"});
    check_near(result.figure("power_mw"), 3.6, 1e-5, "power ramp mean 2 mA is 3.6 mW");
    result = run({"power", ramp, "--current", "i(vdd)", "--vdd", "1.8", "--from", "25e-9", "--to", "50e-9"});
    check_near(result.figure("power_mw"), 1.8 * 1.75, 1e-5, "power ramp part window mean 1.75 mA");

    // A sinking supply gives negative power
    std::string sink = work + "/power_sink.txt";
    write_table(sink, {"i(vdd)"}, {0, 1e-9, 2e-9}, {{2e-3, 2e-3, 2e-3}});
    result = run({"power", sink, "--current", "i(vdd)", "--vdd", "1.8", "--from", "0", "--to", "2e-9"});
    check_near(result.figure("power_mw"), -3.6, 1e-6, "power keeps the sign of the current");

    check_refused({"power", constant, "--current", "i(vdd)", "--vdd", "1.8", "--from", "0", "--to", "2e-8"},
                  "power window past the data");
    check_refused({"power", constant, "--current", "i(vdd)", "--vdd", "1.8", "--from", "-1e-9", "--to", "1e-9"},
                  "power window before the data");
    check_refused({"power", constant, "--current", "i(vdd)", "--vdd", "1.8", "--from", "5e-9", "--to", "2e-9"},
                  "power reversed window");
}

// Power over a locked window

std::vector<std::string> locked_power_arguments(const std::string& path, int cycles, const std::string& fref)
{
    return {"locked-power", path, "--current", "i(vdd)", "--vdd", "1.8", "--ref", "v(ref)", "--fb", "v(fb)",
            "--vco", "v(xpll.ck)", "--n", "16", "--vth", "0.9", "--fref", fref, "--cycles", std::to_string(cycles)};
}

void test_locked_power()
{
    // 30 cycles at N = 16, fb 0.1 ns late; -3 mA over the last 10 cycles, -1 mA before
    LockCase locked;
    locked.ratio = 16;
    locked.cycles = 30;
    locked.offset = 0.1e-9;
    double last_ref = first_ref + 29 * ref_period;
    double step = last_ref - 10 * ref_period;
    std::string path = write_lock_case("locked_power", locked, [&](double t) { return t < step ? -1e-3 : -3e-3; });

    Run result = run(locked_power_arguments(path, 10, "50e6"));
    check(result.status == 0, "locked power runs", result.err);
    check_near(result.figure("power_mw"), 5.4, 0.01, "locked power over the last 10 cycles is 5.4 mW");
    check_near(result.figure("power_to_us"), last_ref * 1e6, 1e-9, "locked power window ends at the last ref edge");
    check_near(result.figure("power_from_us"), step * 1e6, 1e-9, "locked power window spans 10 cycles");
    check_near(result.figure("power_vco_mhz"), 800, 0.01, "locked power sees 800 MHz");

    result = run(locked_power_arguments(path, 20, "50e6"));
    check_near(result.figure("power_mw"), 3.6, 0.01, "locked power over 20 cycles averages 1 and 3 mA");

    // The oscillator must be at N fref within 0.1 %: 0.08 % passes, 0.2 % either way does not
    result = run(locked_power_arguments(path, 10, "50.04e6"));
    check(result.status == 0 && result.has("power_mw"), "locked power 0.08 % from N fref passes", result.err);
    check_refused(locked_power_arguments(path, 10, "50.1e6"), "locked power 0.2 % below N fref");
    check_refused(locked_power_arguments(path, 10, "49.9e6"), "locked power 0.2 % above N fref");

    // 29 locked cycles cannot give a 29-cycle window and its opening edge
    check_refused(locked_power_arguments(path, 29, "50e6"), "locked power window longer than the lock");

    // The last fb edge out of the window: nothing locked, no power
    LockCase lost = locked;
    lost.last_offset = 0.8e-9;
    std::string lost_path = write_lock_case("locked_power_lost", lost, [](double) { return -2e-3; });
    check_refused(locked_power_arguments(lost_path, 10, "50e6"), "locked power after the lock is lost");

    // A file without the current column
    check_refused(locked_power_arguments(write_lock_case("locked_power_no_current", locked), 10, "50e6"),
                  "locked power without a current column");
}

// Frequency

void test_freq()
{
    double period = 1.0 / 700e6;
    std::vector<double> rising;
    for (double t = 0.3e-9; t < 100e-9; t += period)
        rising.push_back(t);
    std::vector<Transition> clock = square(rising);
    std::vector<double> time = grid(100e-9, 10e-12);
    std::vector<double> single = sample(time, [&](double t) { return level(clock, t); });

    std::string path = work + "/freq_700.txt";
    write_table(path, {"v(out)"}, time, {single});
    Run result = run({"freq", path, "--sig", "v(out)", "--vth", "0.9"});
    check(result.status == 0, "freq runs", result.err);
    check_near(result.figure("freq_mhz"), 700, 0.7, "freq 700 MHz square within 0.1 %");

    // Differential pair around 0.6 V whose legs never reach 0.9 V
    std::vector<double> plus = sample(time, [&](double t) { return 0.6 + 0.2 * (level(clock, t) / vdd - 0.5); });
    std::vector<double> minus = sample(time, [&](double t) { return 0.6 - 0.2 * (level(clock, t) / vdd - 0.5); });
    std::string pair = work + "/freq_pair.txt";
    write_table(pair, {"v(outp)", "v(outn)"}, time, {plus, minus});
    result = run({"freq", pair, "--sig", "v(outp)", "--diff", "v(outn)"});
    check_near(result.figure("freq_mhz"), 700, 0.7, "freq differential 700 MHz within 0.1 %");
    check_refused({"freq", pair, "--sig", "v(outp)", "--vth", "0.9"}, "freq legs below threshold");
    check_refused({"freq", pair, "--sig", "v(outp)", "--diff", "v(outn)", "--vth", "0"}, "freq vth with diff");

    // 600 MHz for 50 ns, then 700 MHz
    std::vector<double> stepped;
    for (double t = 0.3e-9; t < 50e-9; t += 1.0 / 600e6)
        stepped.push_back(t);
    for (double t = stepped.back() + period; t < 100e-9; t += period)
        stepped.push_back(t);
    std::vector<Transition> changing = square(stepped);
    std::string step_path = work + "/freq_step.txt";
    write_table(step_path, {"v(out)"}, time, {sample(time, [&](double t) { return level(changing, t); })});
    result = run({"freq", step_path, "--sig", "v(out)", "--vth", "0.9", "--from", "50.5e-9"});
    check_near(result.figure("freq_mhz"), 700, 0.7, "freq after --from sees only 700 MHz");
    result = run({"freq", step_path, "--sig", "v(out)", "--vth", "0.9", "--to", "49e-9"});
    check_near(result.figure("freq_mhz"), 600, 0.6, "freq before --to sees only 600 MHz");

    result = run({"freq", path, "--sig", "v(out)", "--vth", "0.9", "--edge", "falling"});
    check_near(result.figure("freq_mhz"), 700, 0.7, "freq on falling edges");
}

// Pump kicks: vcp steps by gain x error just after each reference edge, the step starting at
// the earlier of the two edges

std::string write_kicks(const std::string& name, const std::vector<PhasePoint>& phase, double gain)
{
    std::vector<double> time = grid(100e-9, 10e-12);
    std::vector<double> vcp = sample(time, [&](double t) {
        double v = 0.9;
        for (const PhasePoint& point : phase) {
            double begin = std::min(point.reference, point.reference + point.error);
            double end = begin + std::fabs(point.error) + 0.2e-9;
            if (t >= end)
                v += gain * point.error;
            else if (t > begin)
                v += gain * point.error * (t - begin) / (end - begin);
        }
        return v;
    });
    std::string path = work + "/" + name + ".txt";
    write_table(path, {"v(vcp)"}, time, {vcp});
    return path;
}

std::string write_phase(const std::string& name, const std::vector<PhasePoint>& phase)
{
    std::string path = work + "/" + name + ".phase";
    std::FILE* out = std::fopen(path.c_str(), "w");
    for (const PhasePoint& point : phase)
        std::fprintf(out, "%.12e %.12e\n", point.reference, point.error);
    std::fclose(out);
    return path;
}

void write_text(const std::string& path, const std::string& text);

void test_kick()
{
    // 15 mV/ns: +100 ps and -300 ps judged, 5 ps under the 20 ps floor
    std::vector<PhasePoint> phase = {{10e-9, 100e-12}, {30e-9, -300e-12}, {50e-9, 5e-12}};
    std::string phase_path = write_phase("kick", phase);
    Run result = run({"kick", write_kicks("kick_right", phase, 15e6), "--sig", "v(vcp)", "--phase", phase_path});
    check(result.status == 0, "kick runs", result.err);
    check_near(result.figure("kick_edges"), 2, 0, "kick judges the two edges above the floor");
    check_near(result.figure("kick_agree_share"), 1, 0, "kick with the right sign agrees at every edge");
    check_near(result.figure("kick_gain_mv_per_ns"), 15, 0.01, "kick gain is 15 mV/ns");

    result = run({"kick", write_kicks("kick_wrong", phase, -15e6), "--sig", "v(vcp)", "--phase", phase_path});
    check_near(result.figure("kick_agree_share"), 0, 0, "kick with the wrong sign agrees nowhere");
    check_near(result.figure("kick_gain_mv_per_ns"), -15, 0.01, "kick gain with the wrong sign is -15 mV/ns");

    std::vector<PhasePoint> mixed = {{10e-9, -100e-12}, {30e-9, 300e-12}};
    std::vector<double> time = grid(100e-9, 10e-12);
    std::vector<double> one_wrong = sample(time, [&](double t) { return 0.9 + (t > 10.5e-9 ? 1e-3 : 0.0) + (t > 30.5e-9 ? 4.5e-3 : 0.0); });
    std::string mixed_path = work + "/kick_mixed.txt";
    write_table(mixed_path, {"v(vcp)"}, time, {one_wrong});
    result = run({"kick", mixed_path, "--sig", "v(vcp)", "--phase", write_phase("kick_mixed", mixed)});
    check_near(result.figure("kick_agree_share"), 0.5, 0, "kick counts the one edge of two that agrees");

    check_refused({"kick", write_kicks("kick_small", phase, 15e6), "--sig", "v(vcp)", "--phase", phase_path, "--least",
                   "1e-9"},
                  "kick with no edge above the floor");
    std::string garbled = work + "/kick_garbled.phase";
    write_text(garbled, "1e-8 1e-10\n3e-8 oops\n");
    check_refused({"kick", write_kicks("kick_g", phase, 15e6), "--sig", "v(vcp)", "--phase", garbled}, "kick garbled phase file");
    check_refused({"kick", write_kicks("kick_m", phase, 15e6), "--sig", "v(vcp)", "--phase", work + "/none.phase"},
                  "kick missing phase file");
    check_refused({"kick", write_kicks("kick_c", phase, 15e6), "--sig", "v(vctrl)", "--phase", phase_path},
                  "kick missing column");
}

// Spur

std::string write_ripple(const std::string& name, double amplitude, double drift = 0.0)
{
    const double two_pi = 6.283185307179586;
    std::vector<double> time = grid(400e-9, 10e-12);
    std::vector<double> vctrl = sample(time, [&](double t) {
        return 0.9 + amplitude * std::sin(two_pi * 50e6 * t + 0.7) + 0.5e-3 * std::sin(two_pi * 100e6 * t) +
               2e-3 * std::sin(two_pi * 700e6 * t + 0.3) + drift * t / 400e-9;
    });
    std::string path = work + "/" + name + ".txt";
    write_table(path, {"v(vctrl)"}, time, {vctrl});
    return path;
}

void test_spur()
{
    double expected_dbc = 20 * std::log10(210e6 * 1e-3 / (2 * 50e6));

    std::string one = write_ripple("spur_1mv", 1e-3);
    Run result = run({"spur", one, "--sig", "v(vctrl)", "--fref", "50e6", "--kvco", "210e6", "--from", "100e-9",
                      "--to", "300e-9"});
    check(result.status == 0, "spur runs", result.err);
    check_near(result.figure("ripple_mv"), 1.0, 0.002, "spur ripple of a 1 mV tone is 1 mV");
    check_near(result.figure("spur_dbc"), expected_dbc, 0.02, "spur 1 mV with Kvco 210 MHz/V");

    std::string two = write_ripple("spur_2mv", 2e-3);
    Run doubled = run({"spur", two, "--sig", "v(vctrl)", "--fref", "50e6", "--kvco", "210e6", "--from", "100e-9",
                       "--to", "300e-9"});
    check_near(doubled.figure("ripple_mv"), 2.0, 0.004, "spur ripple of a 2 mV tone is 2 mV");
    check_near(doubled.figure("spur_dbc") - result.figure("spur_dbc"), 20 * std::log10(2.0), 0.01,
               "spur doubling the ripple adds 6.02 dB");

    // vctrl still drifting 20 mV over the run, either way: the ramp is no spur
    for (double drift : {20e-3, -20e-3}) {
        Run drifting = run({"spur", write_ripple(drift > 0 ? "spur_up" : "spur_down", 1e-3, drift), "--sig",
                            "v(vctrl)", "--fref", "50e6", "--kvco", "210e6", "--from", "100e-9", "--to", "300e-9"});
        check_near(drifting.figure("ripple_mv"), 1.0, 0.002,
                   drift > 0 ? "spur ignores a rising drift" : "spur ignores a falling drift");
    }

    result = run({"spur", one, "--sig", "v(vctrl)", "--fref", "50e6", "--kvco", "210e6", "--from", "100e-9",
                  "--to", "312e-9"});
    check_near(result.figure("ripple_mv"), 1.0, 0.002, "spur window trimmed to whole periods");

    check_refused({"spur", one, "--sig", "v(vctrl)", "--fref", "50e6", "--kvco", "210e6", "--from", "100e-9",
                   "--to", "115e-9"},
                  "spur window shorter than a period");
    check_refused({"spur", one, "--sig", "v(vctrl)", "--fref", "50e6", "--kvco", "210e6", "--from", "300e-9",
                   "--to", "500e-9"},
                  "spur window past the data");
}

// Library pieces

void test_library()
{
    Signal zigzag{{0, 1, 2, 3}, {0, 1, 0, 1}};
    std::vector<double> up = crossings(zigzag, 0.5, Direction::rising);
    check(up.size() == 2 && std::fabs(up[0] - 0.5) < 1e-12 && std::fabs(up[1] - 2.5) < 1e-12,
          "crossings interpolate rising edges");
    std::vector<double> down = crossings(zigzag, 0.25, Direction::falling);
    check(down.size() == 1 && std::fabs(down[0] - 1.75) < 1e-12, "crossings interpolate falling edges");

    Signal chatter{{0, 1, 2, 3, 4}, {0, 0.6, 0.45, 0.7, 1}};
    check(crossings(chatter, 0.5, Direction::rising).size() == 2, "crossings without hysteresis see chatter");
    check(crossings(chatter, 0.5, Direction::rising, 0.1).size() == 1, "crossings hysteresis rejects chatter");

    Signal repeated{{0, 1, 1, 2}, {0, 0, 1, 1}};
    std::vector<double> step = crossings(repeated, 0.5, Direction::rising);
    check(step.size() == 1 && step[0] == 1.0, "crossings at a repeated time point");

    check(nearest({1, 4}, 2) == 0, "nearest picks the earlier edge when it is closer");
    check(nearest({1, 4}, 3) == 1, "nearest picks the later edge when it is closer");
    check(nearest({0, 3}, 1.5) == 0, "nearest breaks a tie toward the earlier edge");
    check(nearest({5, 6}, 1) == 0 && nearest({5, 6}, 9) == 1, "nearest beyond either end");

    check(count_in({1, 2, 3}, 1, 3) == 2, "count_in excludes the start and includes the end");

    Signal phase{{0, 1, 2, 4}, {0.5, 1.5, 1.75, 4.25}};
    std::vector<double> cycles = whole_cycles(phase);
    check(cycles.size() == 4 && std::fabs(cycles[0] - 0.5) < 1e-12 && std::fabs(cycles[1] - 2.2) < 1e-12 &&
              std::fabs(cycles[2] - 3.0) < 1e-12 && std::fabs(cycles[3] - 3.8) < 1e-12,
          "whole_cycles interpolates each whole number the phase passes");
    bool threw = false;
    try {
        whole_cycles(Signal{{0, 1, 2}, {0.5, 2.5, 1.5}});
    } catch (const MeasureError&) {
        threw = true;
    }
    check(threw, "whole_cycles refuses a phase that falls");

    Signal ramp{{0, 2}, {0, 2}};
    check_near(integral(ramp, 0.5, 1.5), 1.0, 1e-12, "integral of a ramp over an inner window");
    check_near(value_at(ramp, 0.25), 0.25, 1e-12, "value_at interpolates");
}

// Filter charge: cycle-middle charge steps of +2.2, -3.0 and +0.5 fC across edges at 20, 40 and
// 60 ns, with C1, C2 and C3 each carrying a different share so that a swapped capacitor shows

std::vector<std::vector<double>> charge_rows(const std::string& out)
{
    std::vector<std::vector<double>> rows;
    std::istringstream lines(out);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::vector<double> row;
        double value;
        while (words >> value)
            row.push_back(value);
        rows.push_back(row);
    }
    return rows;
}

void test_charge()
{
    std::vector<std::string> filter = {"--vcp", "v(vcp)", "--c2top", "v(xlpf.c2top)", "--vctrl", "v(vctrl)",
                                       "--c1", "2e-12", "--c2", "60e-12", "--c3", "0.4e-12"};
    auto charge_on = [&](const std::string& file, const std::string& phase, std::vector<std::string> change = {}) {
        std::vector<std::string> arguments = {"charge", cases + "/" + file};
        arguments.insert(arguments.end(), filter.begin(), filter.end());
        for (std::size_t k = 0; k + 1 < change.size(); k += 2)
            for (std::size_t j = 2; j + 1 < arguments.size(); ++j)
                if (arguments[j] == change[k])
                    arguments[j + 1] = change[k + 1];
        arguments.push_back("--phase");
        arguments.push_back(cases + "/" + phase);
        return arguments;
    };

    Run result = run(charge_on("charge.txt", "charge.phase"));
    check(result.status == 0, "charge runs", result.err);
    std::vector<std::vector<double>> rows = charge_rows(result.out);
    check(rows.size() == 3 && rows[0].size() == 3 && rows[1].size() == 3 && rows[2].size() == 3,
          "charge prints three columns for each of three edges", result.out);
    if (rows.size() == 3 && rows[0].size() == 3 && rows[1].size() == 3 && rows[2].size() == 3) {
        const double expected[3][3] = {{50e-12, 2.2e-15, 0.9}, {-30e-12, -3.0e-15, 0.9003}, {10e-12, 0.5e-15, 0.8997}};
        for (int k = 0; k < 3; ++k) {
            std::string edge = "charge edge " + std::to_string(k + 1);
            check_near(rows[k][0], expected[k][0], 1e-20, edge + " error");
            check_near(rows[k][1], expected[k][1], 1e-19, edge + " charge");
            check_near(rows[k][2], expected[k][2], 1e-9, edge + " vcp at the edge");
        }
    }

    Run swapped = run(charge_on("charge.txt", "charge.phase", {"--c1", "0.4e-12", "--c3", "2e-12"}));
    rows = charge_rows(swapped.out);
    check(swapped.status == 0 && !rows.empty() && rows[0].size() == 3 && std::fabs(rows[0][1] - 2.36e-15) < 1e-19,
          "charge with C1 and C3 swapped gives 2.36 fC, not 2.2", swapped.out);

    check_refused(charge_on("charge.txt", "charge.phase", {"--c2top", "v(nope)"}), "charge missing column");
    check_refused(charge_on("charge_garbled.txt", "charge.phase"), "charge garbled waveform");
    check_refused(charge_on("charge.txt", "charge_one_edge.phase"), "charge with one edge");
    check_refused(charge_on("charge.txt", "charge_past_end.phase"), "charge with a cycle past the data");
    check_refused(charge_on("charge.txt", "no_such.phase"), "charge missing phase file");
    check_refused(charge_on("charge.txt", "charge.phase", {"--c2", "-60e-12"}), "charge with a negative capacitor");
}

// Preset from a tuning table

void write_text(const std::string& path, const std::string& text)
{
    std::FILE* out = std::fopen(path.c_str(), "w");
    std::fputs(text.c_str(), out);
    std::fclose(out);
}

void test_preset()
{
    // band 2 holds 700 MHz at 0.70 V, band 3 at 0.90 V (nearer vmid); slopes 200 and 250 MHz/V
    std::string table = work + "/tuning.txt";
    write_text(table, "2 0.45 650\n2 0.85 730\n2 1.25 810\n3 0.45 590\n3 0.85 690\n3 1.25 790\n");
    Run near = run({"preset", table, "--target", "700"});
    check(near.status == 0, "preset runs");
    check_near(near.figures["band"], 3, 0, "preset keeps the band whose vctrl is nearer vmid");
    check_near(near.figures["vctrl"], 0.89, 1e-9, "preset interpolates vctrl");
    check_near(near.figures["kvco_mhz_per_v"], 250, 1e-9, "preset gives the segment's gain");

    // the same bands listed the other way round, and vmid moved so band 2 wins
    std::string swapped = work + "/tuning_swapped.txt";
    write_text(swapped, "3 1.25 790\n3 0.85 690\n3 0.45 590\n2 1.25 810\n2 0.85 730\n2 0.45 650\n");
    Run order = run({"preset", swapped, "--target", "700"});
    check_near(order.figures["band"], 3, 0, "preset does not depend on the table's order");
    Run low = run({"preset", swapped, "--target", "700", "--vmid", "0.6"});
    check_near(low.figures["band"], 2, 0, "preset follows vmid");
    check_near(low.figures["vctrl"], 0.7, 1e-9, "preset vctrl on the other band");

    check_refused({"preset", table, "--target", "900"}, "preset with no band reaching the target");
    check_refused({"preset", work + "/no_tuning.txt", "--target", "700"}, "preset of a missing table");
    std::string garbled = work + "/tuning_garbled.txt";
    write_text(garbled, "2 0.45 650\n2 0.85 abc\n");
    check_refused({"preset", garbled, "--target", "700"}, "preset of a garbled table");
}

// Refusals

void test_refusals()
{
    std::vector<std::string> power = {"--current", "i(vdd)", "--vdd", "1.8", "--from", "0", "--to", "1e-9"};
    auto power_on = [&](const std::string& file) {
        std::vector<std::string> arguments = {"power", cases + "/" + file};
        arguments.insert(arguments.end(), power.begin(), power.end());
        return arguments;
    };

    check_refused(power_on("does_not_exist.txt"), "missing file");
    check_refused(power_on("garbled.txt"), "garbled row");
    check_refused(power_on("short_row.txt"), "short row");
    check_refused(power_on("nan_row.txt"), "NaN value");
    check_refused(power_on("decreasing.txt"), "decreasing time");
    check_refused(power_on("no_header.txt"), "file without header");
    check_refused(power_on("two_time.txt"), "file with two time columns");
    check_refused({"power", cases + "/power_const.txt", "--current", "i(vbogus)", "--vdd", "1.8", "--from", "0",
                   "--to", "1e-9"},
                  "missing column");

    check_refused({"freq", cases + "/one_edge.txt", "--sig", "v(out)", "--vth", "0.9"}, "freq with one edge");
    check_refused({"lock", cases + "/one_edge.txt", "--ref", "v(out)", "--fb", "v(out)", "--vco", "v(out)", "--n",
                   "4", "--vth", "0.9"},
                  "lock with one edge");

    LockCase dead;
    std::string path = write_lock_case("lock_dead_fb", dead);
    check_refused({"lock", path, "--ref", "v(ref)", "--fb", "v(fb)", "--vco", "v(xpll.ck)", "--n", "14", "--vth",
                   "2.5"},
                  "lock with threshold above the swing");
    check_refused({"lock", path, "--ref", "v(ref)", "--fb", "v(fb)", "--vco", "v(xpll.ck)", "--n", "0", "--vth",
                   "0.9"},
                  "lock with N of 0");

    Run usage = run({"power", cases + "/power_const.txt", "--current", "i(vdd)", "--vdd", "1.8", "--from", "0"});
    check(usage.status == 2 && usage.out.empty(), "missing option is a usage error");
    usage = run({"jitter", cases + "/power_const.txt"});
    check(usage.status == 2 && usage.out.empty(), "unknown command is a usage error");
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::fprintf(stderr, "usage: test_measure BIN CASES_DIR WORK_DIR\n");
        return 2;
    }
    binary = argv[1];
    cases = argv[2];
    work = argv[3];

    test_library();
    test_lock();
    test_power();
    test_locked_power();
    test_freq();
    test_spur();
    test_kick();
    test_charge();
    test_preset();
    test_refusals();

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
