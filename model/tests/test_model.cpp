// Known-answer tests for the loop model: usage is test_model BIN CASES_DIR WORK_DIR
#include "analysis.hpp"
#include "curves.hpp"
#include "detector.hpp"
#include "extract.hpp"
#include "linear.hpp"
#include "loop.hpp"
#include "parameters.hpp"
#include "step.hpp"

#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <optional>
#include <set>
#include <sstream>
#include <string>
#include <vector>

using namespace labon;

namespace {

constexpr double pi = 3.14159265358979323846;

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

void check_throws(const std::function<void()>& action, const std::string& name)
{
    try {
        action();
        check(false, name, "no error raised");
    } catch (const ModelError& error) {
        check(true, name);
        std::printf("     (%s)\n", error.what());
    }
}

std::string slurp(const std::string& path)
{
    std::ifstream in(path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

void write(const std::string& path, const std::string& text)
{
    std::ofstream out(path);
    out << text;
}

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    auto at = text.find(from);
    if (at == std::string::npos)
        throw std::runtime_error("test setup: '" + from + "' not in the text");
    return text.replace(at, from.size(), to);
}

struct Result {
    int status = -1;
    std::string out;
};

Result run(const std::string& arguments)
{
    std::string command = binary + " " + arguments + " 2>" + work + "/stderr.txt";
    Result result;
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe)
        return result;
    char buffer[4096];
    while (std::fgets(buffer, sizeof buffer, pipe))
        result.out += buffer;
    int status = pclose(pipe);
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return result;
}

double figure(const Result& result, const std::string& name)
{
    std::istringstream lines(result.out);
    std::string line;
    while (std::getline(lines, line))
        if (line.rfind(name + " = ", 0) == 0)
            return std::stod(line.substr(name.size() + 3));
    return std::nan("");
}

LoopPoint nominal_loop(double gain)
{
    LoopPoint loop;
    loop.filter = {2e-12, 8e3, 60e-12, 15e3, 0.4e-12};
    loop.icp = 70e-6 * gain;
    loop.kvco = 210e6;
    loop.ratio = 14;
    loop.fref = 50e6;
    return loop;
}

// Linear analysis

void test_gain_sweep()
{
    // exact network with the sampling delay: the plan's figures at nominal
    LoopFigures nominal = analyse(nominal_loop(1.0));
    check_near(nominal.crossover * 1e-6, 1.308, 0.01, "nominal crossover 1.31 MHz");
    check_near(nominal.phase_margin, 59.65, 0.2, "nominal phase margin 60 degrees");
    check_near(nominal.bandwidth * 1e-6, 2.169, 0.02, "nominal bandwidth 2.2 MHz");
    check_near(nominal.peaking, 1.66, 0.05, "nominal peaking 1.7 dB");

    // The plan rounds the low end to 1.3 MHz; the exact network gives 1.278 MHz at 0.6 times
    LoopFigures low = analyse(nominal_loop(0.6));
    LoopFigures high = analyse(nominal_loop(1.45));
    check_near(low.bandwidth * 1e-6, 1.278, 0.01, "0.6 times gain: bandwidth 1.28 MHz");
    check_near(low.phase_margin, 57.92, 0.2, "0.6 times gain: 57.9 degrees");
    check_near(high.bandwidth * 1e-6, 3.356, 0.02, "1.45 times gain: bandwidth 3.36 MHz");
    check_near(high.phase_margin, 57.18, 0.2, "1.45 times gain: 57.2 degrees");

    bool inside = true;
    for (double gain = 0.6; gain <= 1.4501; gain += 0.05) {
        LoopFigures f = analyse(nominal_loop(gain));
        inside = inside && f.phase_margin >= 57.0 && f.bandwidth >= 1.27e6 && f.bandwidth <= 3.4e6;
    }
    check(inside, "gain 0.6 to 1.45: at least 57 degrees, 1.27 to 3.4 MHz");

    // C3 at 1.5 pF, as first planned, costs about 10 degrees
    LoopPoint loaded = nominal_loop(1.0);
    loaded.filter.c3 = 1.5e-12;
    check_near(analyse(loaded).phase_margin, 49.45, 0.3, "C3 1.5 pF: 49.5 degrees");
}

// With C3 negligible the network is C1 beside R2 + C2, whose margin has a closed form:
//   PM = atan(wc / wz) - atan(wc / wp) - wc T / 2,  wz = 1 / R2 C2,  wp = (C1 + C2) / (R2 C1 C2)
void test_margin_closed_form()
{
    LoopPoint loop = nominal_loop(1.0);
    loop.filter.c3 = 1e-19;
    loop.filter.r3 = 1.0;
    const Filter& f = loop.filter;
    double wz = 1.0 / (f.r2 * f.c2);
    double wp = (f.c1 + f.c2) / (f.r2 * f.c1 * f.c2);
    auto magnitude = [&](double w) {
        double zero = std::hypot(1.0, w / wz);
        double pole = std::hypot(1.0, w / wp);
        return loop.icp * loop.kvco / loop.ratio / (w * w * (f.c1 + f.c2)) * zero / pole;
    };
    double low = 2 * pi * 1e5, high = 2 * pi * 1e8;
    for (int i = 0; i < 200; ++i) {
        double middle = std::sqrt(low * high);
        (magnitude(middle) > 1.0 ? low : high) = middle;
    }
    double wc = std::sqrt(low * high);
    double margin = (std::atan(wc / wz) - std::atan(wc / wp) - wc * 0.5 / loop.fref) * 180.0 / pi;

    LoopFigures figures = analyse(loop);
    check_near(figures.crossover, wc / (2 * pi), 1e-4 * wc, "crossover against the closed form");
    check_near(figures.phase_margin, margin, 0.01, "phase margin against the closed form");

    // half the reference frequency doubles the sampling delay and leaves the crossover alone
    LoopPoint slower = loop;
    slower.fref = 25e6;
    check_near(analyse(slower).phase_margin, margin - wc * 0.5 / loop.fref * 180.0 / pi, 0.01,
               "half the reference doubles the sampling delay's cost");
}

// Curves and the filter measurement

void test_curves()
{
    TuningCurve line({{0.45, 600e6}, {0.85, 680e6}, {1.25, 760e6}});
    check_near(line.slope(0.7) * 1e-6, 200.0, 1e-6, "straight tuning line keeps its slope");
    check_near(*line.solve(700e6, 0.45, 1.25), 0.95, 1e-9, "straight tuning line solved for 700 MHz");
    check(!line.solve(800e6, 0.45, 1.25), "800 MHz is outside the straight line's window");

    TuningCurve bend({{0.45, 600e6}, {0.55, 610e6}, {0.85, 700e6}, {1.15, 790e6}, {1.25, 800e6}});
    bool rising = true;
    for (double v = 0.45; v < 1.25; v += 0.01)
        rising = rising && bend.frequency(v + 0.01) > bend.frequency(v) && bend.slope(v) >= 0.0;
    check(rising, "S-shaped curve stays monotone");
    check(bend.slope(0.47) < 0.5 * bend.slope(0.85), "S-shaped curve is flatter at the window end");

    PumpCurve pump({{0.4, 60e-6, 80e-6}, {1.2, 40e-6, 80e-6}});
    check_near(pump.up(0.8) * 1e6, 50.0, 1e-9, "pump UP interpolated");
    check_near(pump.mean(0.8) * 1e6, 65.0, 1e-9, "pump mean of UP and DN");
    check_near(pump.up(2.0) * 1e6, 40.0, 1e-9, "pump held at its end value");
}

void test_filter_extraction()
{
    for (double r2 : {8e3, 800.0}) {
        Filter f{2.1e-12, r2, 61e-12, 14.5e3, 0.38e-12};
        FilterMeasurement m{ideal_sample(f, 1e3), ideal_sample(f, 10e6), ideal_sample(f, 20e6)};
        Filter got = extract_filter(m);
        std::string tag = r2 == 800.0 ? " (R2 800 ohm)" : "";
        check_near(got.c1 / f.c1, 1.0, 1e-4, "C1 from the admittances" + tag);
        check_near(got.r2 / f.r2, 1.0, 1e-4, "R2 from the admittances" + tag);
        check_near(got.c2 / f.c2, 1.0, 1e-4, "C2 from the admittances" + tag);
        check_near(got.r3 / f.r3, 1.0, 1e-6, "R3 from the admittances" + tag);
        check_near(got.c3 / f.c3, 1.0, 1e-6, "C3 from the transfer" + tag);
    }
    write(work + "/filter_short.txt", "f_low_hz 1e3\ny_low_re 1e-4\n");
    check_throws([] { read_filter_measurement(work + "/filter_short.txt"); }, "filter measurement with entries missing");
}

// Parameter files

void test_parameter_files()
{
    Parameters p = read_parameters(cases + "/nominal.txt");
    check_near(p.filter.r2, 8e3, 1e-9, "nominal parameter file: R2");
    check(p.tuning.size() == 8 && p.pump.size() == 8, "nominal parameter file: eight bands and codes");

    check_throws([] { read_parameters(cases + "/garbled.txt"); }, "garbled parameter file fails");
    check_throws([] { read_parameters(work + "/no_such_file.txt"); }, "missing parameter file fails");

    std::string text = slurp(cases + "/nominal.txt");
    check_throws([&] { parse_parameters(replaced(text, "r2_ohm 8e3\n", ""), "cut"); }, "missing R2 fails");
    check_throws([&] { parse_parameters(text + "r2_ohm 9e3\n", "twice"); }, "repeated R2 fails");
    check_throws([&] { parse_parameters(text + "r4_ohm 9e3\n", "unknown"); }, "unknown parameter fails");
    check_throws([&] { parse_parameters(replaced(text, "c2_f 60e-12", "c2_f -60e-12"), "negative"); },
                 "negative C2 fails");
    check_throws([&] { parse_parameters(replaced(text, "16 14\nend", "16 14\n"), "open"); }, "table without end fails");
    check_throws([&] { parse_parameters(replaced(text, "7 0.3", "8 0.3"), "code"); }, "pump code 8 fails");
    check_throws([&] { parse_parameters(replaced(text, "0 0.85 ", "0 0.15 "), "order"); },
                 "tuning points out of order fail");

    // the tie's table: one level a code, rising, the codes above it at vhi
    Parameters nominal = parse_parameters(text, "nominal");
    check_near(nominal.tie_level(0), 0.65, 1e-12, "hsel 0 ties at vlo");
    check_near(nominal.tie_level(3), 0.80, 1e-12, "hsel 3 ties three steps above vlo");
    check_near(nominal.tie_level(5), 0.90, 1e-12, "hsel 5 ties one step above vmid");
    check_near(nominal.hold_mid, 0.85, 1e-12, "vmid is hsel 4");
    check_near(nominal.tie_level(13), 1.05, 1e-12, "hsel 13 ties at vhi");
    check_throws([&] { nominal.tie_level(-1); }, "a negative hsel fails");
    check_throws([&] { parse_parameters(replaced(text, "5 0.90\n", ""), "level"); }, "a missing tie level fails");
    check_throws([&] { parse_parameters(replaced(text, "5 0.90\n", "5 0.80\n"), "level"); },
                 "tie levels out of order fail");
    check_throws([&] { parse_parameters(replaced(text, "5 0.90\n", "4 0.90\n"), "level"); },
                 "a tie level given twice fails");
    check_throws([&] { parse_parameters(replaced(text, "8 1.05\n", "8 1.05\n9 1.10\n"), "level"); },
                 "a tie level past vhi fails");

    Result garbled = run("analyse " + cases + "/garbled.txt");
    check(garbled.status == 1 && garbled.out.find("pm_min_deg") == std::string::npos,
          "labon_model analyse on a garbled file exits 1 and prints no figure");
    Result missing = run("analyse " + work + "/no_such_file.txt");
    check(missing.status == 1, "labon_model analyse on a missing file exits 1");
}

// Operating points and worst cases

OperatingPoint made(double bandwidth, double margin)
{
    OperatingPoint point;
    point.figures.bandwidth = bandwidth;
    point.figures.phase_margin = margin;
    return point;
}

void test_worst()
{
    std::vector<OperatingPoint> forward = {made(1.5e6, 52.0), made(3.5e6, 61.0)};
    std::vector<OperatingPoint> backward = {made(3.5e6, 61.0), made(1.5e6, 52.0)};
    for (const auto& [points, order] : {std::pair{forward, "first"}, std::pair{backward, "second"}}) {
        Worst worst = worst_of(points);
        std::string tag = std::string(" (lowest ") + order + ")";
        check_near(worst.bandwidth_min, 1.5e6, 1e-3, "least bandwidth" + tag);
        check_near(worst.bandwidth_max, 3.5e6, 1e-3, "greatest bandwidth" + tag);
        check_near(worst.phase_margin_min, 52.0, 1e-9, "least phase margin" + tag);
    }
    std::vector<OperatingPoint> crossed = {made(1.5e6, 61.0), made(3.5e6, 52.0)};
    Worst worst = worst_of(crossed);
    check(worst.at_bandwidth_min == 0 && worst.at_phase_margin_min == 1, "least bandwidth and margin from different points");
    check_throws([] { worst_of({}); }, "no operating point fails");

    Parameters p = read_parameters(cases + "/nominal.txt");
    std::vector<Candidate> found = candidates(p);
    int held = 0;
    for (const Candidate& c : found)
        if (c.ratio == 14) {
            ++held;
            if (c.band == 3) {
                check_near(c.vctrl, 0.85, 1e-6, "band 3 holds 700 MHz at 0.85 V");
                check_near(c.kvco * 1e-6, 210.0, 1e-6, "band 3 Kvco at its lock point");
                check(c.count == 32, "band 3 counts 32 at vmid");
                check(nearest_gain_code(p, c) == 3, "nominal gain needs code 3");
            }
        }
    check(held == 3, "three bands hold 700 MHz inside 0.45 to 1.25 V", std::to_string(held) + " found");

    Result analysed = run("analyse " + cases + "/nominal.txt");
    check(analysed.status == 0, "labon_model analyse on the nominal file");
    check(figure(analysed, "pm_min_deg") < 59.7 && figure(analysed, "pm_min_deg") > 55.0,
          "nominal file: least margin no better than nominal's");
}

// Event model

struct Quiet : Controller {
    ControlOutputs out;
    void drive(double, const ControlInputs&) override {}
    ControlOutputs outputs() const override { return out; }
};

// No reference edge for a second, so only the filter moves
void test_filter_solution()
{
    Parameters p = read_parameters(cases + "/nominal.txt");
    p.filter = {1e-3, 8e3, 1e-15, 15e3, 0.4e-12};
    Quiet quiet;
    quiet.out.band = 3;
    quiet.out.div_rst = true;
    {
        Loop loop(p, quiet);
        loop.preset({1.0, 1.0, 0.0, 0.0});
        loop.start(1.0, 0.0);
        double tau = 15e3 * 0.4e-12;
        loop.run(tau);
        check_near(loop.state().vctrl, 1.0 - std::exp(-1.0), 1e-5, "R3 C3 charges to 1 - 1/e in one time constant");
        loop.run(3 * tau);
        check_near(loop.state().vctrl, 1.0 - std::exp(-3.0), 1e-5, "R3 C3 charges to 1 - 1/e^3 in three");
        double f = 700e6 + 210e6 * (loop.state().vctrl - 0.85);
        check(loop.frequency() > 0.0 && std::fabs(loop.frequency() - f) < 1e3, "VCO follows vctrl on band 3");
    }

    // the hold tie charges C1 alone through its resistance
    p.filter = {2e-12, 8e3, 1e-18, 1e9, 1e-18};
    quiet.out.hold = true;
    quiet.out.hsel = 4;
    Loop loop(p, quiet);
    loop.preset({0.0, 0.0, 0.0, 0.0});
    loop.start(1.0, 0.0);
    double tau = p.hold_resistance * 2e-12;
    loop.run(2 * tau);
    check_near(loop.state().vcp, 0.85 * (1.0 - std::exp(-2.0)), 1e-4, "hold tie charges C1 toward vmid");
    quiet.out.hsel = 6;
    Loop raised(p, quiet);
    raised.preset({0.85, 0.85, 0.0, 0.0});
    raised.start(1.0, 0.0);
    raised.run(tau);
    check_near(raised.state().vcp, 0.85 + 0.1 * (1.0 - std::exp(-1.0)), 1e-4, "hsel 6 moves the tie 0.1 V above vmid");

    // the VCO's phase at a fixed vctrl
    quiet.out.hold = false;
    p.filter = {1e-3, 8e3, 1e-3, 15e3, 1e-3};
    Loop steady(p, quiet);
    steady.preset({0.85, 0.85, 0.85, 0.0});
    steady.start(1.0, 0.0);
    steady.run(1e-6);
    check_near(steady.state().phase, 700.0, 1e-6, "700 MHz for 1 us is 700 cycles");
}

// With C1 and C3 small against C2 and the bandwidth far below fref the loop is second order:
//   wn^2 = Icp Kvco / (N C2),  2 zeta wn = Icp Kvco R2 / N
// and from equilibrium a phase step e0 decays as
//   e(t) = e0 exp(-zeta wn t) (cos wd t - zeta wn / wd sin wd t)
Parameters second_order(double icp, double wn, double zeta)
{
    Parameters p = read_parameters(cases + "/nominal.txt");
    double kvco = 210e6;
    int ratio = 14;
    p.filter.c2 = icp * kvco / (ratio * wn * wn);
    p.filter.r2 = 2 * zeta * wn * ratio / (icp * kvco);
    p.filter.c1 = p.filter.c2 / 2000;
    p.filter.r3 = 100.0;
    p.filter.c3 = 1e-13;
    for (auto& [code, points] : p.pump)
        for (auto& point : points)
            point.up = point.down = icp;
    return p;
}

void test_second_order_step()
{
    double wn = 2 * pi * 200e3;
    double zeta = 0.7;
    double icp = 70e-6;
    Parameters p = second_order(icp, wn, zeta);

    StepRun run;
    run.ratio = 14;
    run.band = 3;
    run.code = 3;
    run.vctrl = 0.85;
    run.release = 5.1e-9;
    double e0 = -2e-9;
    double first = 40e-9;
    std::vector<PhaseRecord> closed;
    double wd = wn * std::sqrt(1 - zeta * zeta);
    for (int k = 0; k < 300; ++k) {
        double t = k * 20e-9;
        double e = e0 * std::exp(-zeta * wn * t) * (std::cos(wd * t) - zeta * wn / wd * std::sin(wd * t));
        closed.push_back({first + t, e});
    }
    StepComparison comparison = compare_step(p, run, closed);
    check(comparison.mismatch_pct < 3.0, "second-order step follows its closed form within 3 % of the step",
          "largest gap " + std::to_string(comparison.mismatch_pct) + " % at edge " +
              std::to_string(comparison.worst_edge));

    // half the pump current is a different loop, and the step of the other sign is far off
    Parameters weak = p;
    for (auto& [code, points] : weak.pump)
        for (auto& point : points)
            point.up = point.down = icp / 2;
    check(compare_step(weak, run, closed).mismatch_pct > 10.0, "half the pump current misses the closed form by 10 %");

    std::vector<PhaseRecord> flipped = closed;
    for (std::size_t k = 1; k < flipped.size(); ++k)
        flipped[k].error = -flipped[k].error;
    check(compare_step(p, run, flipped).mismatch_pct > 150.0, "a response of the wrong sign is far from the model's");
}

Result run_command_step(const std::string& phase, const std::string& arguments)
{
    return run("step " + cases + "/nominal.txt" + arguments + phase);
}

// The step command against a phase file made by the model itself, then one with a known gap
void test_step_command()
{
    Parameters p = read_parameters(cases + "/nominal.txt");
    StepRun run;
    run.ratio = 14;
    run.band = 3;
    run.code = 3;
    run.vctrl = 0.85;
    run.release = 5.1e-9;

    std::vector<PhaseRecord> seed;
    for (int k = 0; k < 100; ++k)
        seed.push_back({40e-9 + k * 20e-9, k == 0 ? -3e-9 : 0.0});
    StepComparison own = compare_step(p, run, seed);

    auto write_phase = [&](const std::string& name, const std::vector<double>& errors) {
        std::ostringstream text;
        text.precision(12);
        for (std::size_t k = 0; k < seed.size(); ++k)
            text << seed[k].reference << "  " << errors[k] << "\n";
        write(work + "/" + name, text.str());
        return work + "/" + name;
    };
    std::string arguments = " --n 14 --band 3 --icp-code 3 --vctrl 0.85 --phase ";

    std::string same = write_phase("same.phase", own.model);
    Result agree = run_command_step(same, arguments);
    check_near(figure(agree, "step_mismatch_pct"), 0.0, 0.01, "step against its own phase file: 0 %");

    std::vector<double> moved = own.model;
    moved[20] += 0.25 * std::fabs(own.model[0]);
    std::string gap = write_phase("gap.phase", moved);
    Result off = run_command_step(gap, arguments);
    check_near(figure(off, "step_mismatch_pct"), 25.0, 0.01, "a 25 % gap at one edge gives 25 %");
    check(figure(off, "step_mismatch_edge") == 20.0, "the gap is found at edge 20");

    write(work + "/garbled.phase", "4e-08 -3e-09\n6e-08 oops\n");
    Result garbled = run_command_step(work + "/garbled.phase", arguments);
    check(garbled.status == 1 && std::isnan(figure(garbled, "step_mismatch_pct")), "garbled phase file fails");
    Result missing = run_command_step(work + "/no_such.phase", arguments);
    check(missing.status == 1, "missing phase file fails");
}

// Replay of the N = 16 transistor run from its preset, band 2 of the nominal file at 800 MHz
StepRun replay_run(std::optional<double> offset)
{
    StepRun run;
    run.ratio = 16;
    run.band = 2;
    run.code = 3;
    run.vctrl = 0.85 + 30e6 / 210e6;
    run.release = 20.1e-9;
    run.offset = offset;
    return run;
}

// fb 100 ps late at the first edge, then the drift of an open loop whose ring runs offset
// off N fref: each fb period is T / (1 + offset), so the error falls by T offset / (1 + offset)
// a cycle, the offset times the elapsed time to first order
std::vector<PhaseRecord> open_drift(double offset, int edges)
{
    std::vector<PhaseRecord> records;
    for (int k = 0; k < edges; ++k)
        records.push_back({40e-9 + k * 20e-9, 100e-12 - k * 20e-9 * offset / (1.0 + offset)});
    return records;
}

Parameters without_pump()
{
    Parameters p = read_parameters(cases + "/nominal.txt");
    for (auto& [code, points] : p.pump)
        for (auto& point : points)
            point.up = point.down = 0.0;
    return p;
}

void test_replay_offset()
{
    Parameters open = without_pump();
    double offset = 1000e-6;
    std::vector<PhaseRecord> drift = open_drift(offset, 11);

    StepComparison replay = compare_step(open, replay_run(offset), drift);
    double largest = 0.0;
    for (std::size_t k = 0; k < drift.size(); ++k)
        largest = std::max(largest, std::fabs(replay.model[k] - drift[k].error));
    check(largest < 0.01e-12, "zero loop gain, +1000 ppm: the phase falls by T offset / (1 + offset) a cycle",
          "largest gap " + std::to_string(largest * 1e12) + " ps");
    check_near(replay.model.back() - replay.model.front(), -200e-12, 0.3e-12,
               "zero loop gain, +1000 ppm over 200 ns: the error falls by 200 ps");
    check_near(replay.curve_offset, 0.0, 1e-9, "the preset lies on the model's curve at 800 MHz");

    // without the offset the model's ring holds 800 MHz at the preset, and a swapped sign
    // doubles the drift the other way
    check_near(compare_step(open, replay_run(std::nullopt), drift).mismatch_pct, 200.0, 0.5,
               "the same run without the offset misses by the 200 ps drift, 200 % of the step");
    check(compare_step(open, replay_run(-offset), drift).mismatch_pct > 350.0,
          "an offset of the wrong sign misses by twice the drift");
    check(compare_step(open, replay_run(2 * offset), drift).mismatch_pct > 150.0,
          "twice the offset misses by the drift again");

    std::vector<PhaseRecord> slow = open_drift(-offset, 11);
    check_near(compare_step(open, replay_run(-offset), slow).model.back() - 100e-12, 200.2e-12, 0.3e-12,
               "zero loop gain, -1000 ppm: the error rises by 200 ps");

    check_throws([&] { compare_step(open, replay_run(0.2), drift); }, "an offset of 20 % is refused");
    StepRun far = replay_run(offset);
    far.band = 9;
    check_throws([&] { compare_step(open, far, drift); }, "a band the file does not hold is refused");

    // with the pump on, the late fb speeds the ring up, so fb comes in faster than the drift alone
    Parameters p = read_parameters(cases + "/nominal.txt");
    StepComparison closed = compare_step(p, replay_run(offset), drift);
    check(closed.model[1] < drift[1].error - 5e-12, "the pump pulls a late fb in ahead of the open drift");
}

// A reference 500 ppm slow, given edge by edge, replays as the ring 500 ppm fast against a
// steady one: the loop sees the same frequency ratio, so the errors agree to a fraction of a
// picosecond, where a model on its own grid of edges would drift 100 ps away over ten cycles
void test_replay_reference_edges()
{
    Parameters p = read_parameters(cases + "/nominal.txt");
    double slow = 500e-6;
    std::vector<PhaseRecord> steady, stretched;
    for (int k = 0; k < 11; ++k) {
        steady.push_back({40e-9 + k * 20e-9, k == 0 ? 100e-12 : 0.0});
        stretched.push_back({40e-9 + k * 20e-9 * (1.0 + slow), k == 0 ? 100e-12 : 0.0});
    }
    StepComparison fast_ring = compare_step(p, replay_run(slow), steady);
    StepComparison slow_reference = compare_step(p, replay_run(0.0), stretched);
    double largest = 0.0;
    for (std::size_t k = 0; k < steady.size(); ++k)
        largest = std::max(largest, std::fabs(fast_ring.model[k] - slow_reference.model[k]));
    check(largest < 0.5e-12, "a slow reference edge by edge is a fast ring on the grid",
          "largest difference " + std::to_string(largest * 1e12) + " ps");
    check(fast_ring.model.back() < fast_ring.model.front() - 50e-12, "and both drift fb in by over 50 ps");
}

// Two gaps of different size, in both orders: the larger one is the figure
void test_replay_worst_edge()
{
    Parameters open = without_pump();
    std::vector<PhaseRecord> drift = open_drift(500e-6, 11);
    StepComparison own = compare_step(open, replay_run(500e-6), drift);
    auto with_gaps = [&](std::size_t first, double first_gap, std::size_t second, double second_gap) {
        std::vector<PhaseRecord> moved = drift;
        for (std::size_t k = 0; k < moved.size(); ++k)
            moved[k].error = own.model[k];
        moved[first].error += first_gap;
        moved[second].error -= second_gap;
        return compare_step(open, replay_run(500e-6), moved);
    };
    StepComparison early = with_gaps(3, 30e-12, 7, 12e-12);
    check(early.worst_edge == 3 && std::fabs(early.mismatch_pct - 30.0) < 0.01, "30 ps at edge 3 over 12 at edge 7");
    StepComparison late = with_gaps(3, 12e-12, 7, 30e-12);
    check(late.worst_edge == 7 && std::fabs(late.mismatch_pct - 30.0) < 0.01, "30 ps at edge 7 over 12 at edge 3");
}

// The step command with --offset-ppm on the same drift written to a file
void test_replay_command()
{
    std::vector<PhaseRecord> drift = open_drift(1000e-6, 11);
    std::ostringstream text;
    text.precision(15);
    for (const PhaseRecord& record : drift)
        text << record.reference << " " << record.error << "\n";
    write(work + "/drift.phase", text.str());

    // a femtoamp pump, since the file takes no zero current
    std::string quiet = work + "/no_pump.txt";
    std::string source = slurp(cases + "/nominal.txt");
    std::string zeroed;
    std::istringstream lines(source);
    std::string line;
    bool pump = false;
    while (std::getline(lines, line)) {
        if (line.rfind("table pump", 0) == 0)
            pump = true;
        else if (line == "end")
            pump = false;
        else if (pump) {
            std::istringstream words(line);
            std::string code, vcp;
            words >> code >> vcp;
            line = code + " " + vcp + " 1e-15 1e-15";
        }
        zeroed += line + "\n";
    }
    write(quiet, zeroed);

    std::string arguments = " --n 16 --band 2 --icp-code 3 --vctrl 0.992857142857 --release 20.1e-9 --phase ";
    Result right = run("step " + quiet + arguments + work + "/drift.phase --offset-ppm 1000");
    check(right.status == 0 && figure(right, "step_mismatch_pct") < 0.1,
          "step --offset-ppm 1000 replays a +1000 ppm open drift", right.out);
    Result swapped = run("step " + quiet + arguments + work + "/drift.phase --offset-ppm -1000");
    check(swapped.status == 0 && figure(swapped, "step_mismatch_pct") > 350.0,
          "step --offset-ppm -1000 against the same drift misses by 400 %");

    write(work + "/garbled_drift.phase", "4e-08 1e-10\n6e-08 1e-10 3\n");
    Result garbled = run("step " + quiet + arguments + work + "/garbled_drift.phase --offset-ppm 1000");
    check(garbled.status == 1 && std::isnan(figure(garbled, "step_mismatch_pct")), "a garbled phase file fails the replay");
    Result word = run("step " + quiet + arguments + work + "/drift.phase --offset-ppm fast");
    check(word.status == 2 && std::isnan(figure(word, "step_mismatch_pct")), "an offset that is not a number is a usage error");
}

// Cold start around the Verilated labon_ctrl: start 64, search 184, the tie's count 78 (156 with
// its second level), close 2 to 4 and 32 quiet cycles, plus acquire, so every lock lies between
// 7.2 and 11.8 us on the nominal file
void test_lock()
{
    Result locked = run("lock " + cases + "/nominal.txt --phases 2");
    double time = figure(locked, "lock_time_us");
    check(locked.status == 0 && time > 7.2 && time < 11.8, "nominal file locks from cold start in 7.2 to 11.8 us",
          "status " + std::to_string(locked.status) + ", " + std::to_string(time) + " us");
    check(locked.out.find("lock n 14 phase 0 band 3 ") != std::string::npos, "N = 14 ends on band 3");
    check(locked.out.find("lock n 12 phase 0 band 5 ") != std::string::npos, "N = 12 ends on band 5");

    // The file's divider gives its first fb edge two VCO periods early, 3.33 ns at 600 MHz. The
    // close's two tie dips (0.35 ns each at 210 MHz/V) cannot bring so early an edge back after
    // ref, and the six cycles of hold add drift, so the error stays within 1 ns of that.
    check_near(figure(locked, "close_error_max_ns"), -2.0 / 0.6, 1.0, "fb two periods early at close, N = 12");

    // every band far too slow: the search ends on band 0 below target, cal_fail, no figure
    std::string text = slurp(cases + "/nominal.txt");
    std::string slow;
    std::istringstream lines(text);
    std::string line;
    bool tuning = false;
    while (std::getline(lines, line)) {
        if (line.rfind("table tuning", 0) == 0)
            tuning = true;
        else if (line == "end")
            tuning = false;
        else if (tuning) {
            std::istringstream words(line);
            double band, vctrl, frequency;
            words >> band >> vctrl >> frequency;
            std::ostringstream row;
            row << band << " " << vctrl << " " << frequency / 3;
            line = row.str();
        }
        slow += line + "\n";
    }
    write(work + "/slow.txt", slow);
    Result impossible = run("lock " + work + "/slow.txt --phases 1");
    check(impossible.status == 3 && std::isnan(figure(impossible, "lock_time_us")) &&
              impossible.out.find("no lock: the logic set cal_fail") != std::string::npos,
          "no band reaches the target: cal_fail, no lock time and exit 3");
}

// The logic's pump code table over corners
void test_merged_table()
{
    std::ifstream in(cases + "/nominal.txt");
    std::stringstream buffer;
    buffer << in.rdbuf();
    std::string text = buffer.str();
    Parameters nominal = parse_parameters(text, "nominal");
    // R2 doubled doubles every code's gain (codes are 0.55, 0.7, 0.85, 1.0, ... of 70 uA)
    Parameters doubled = parse_parameters(replaced(text, "r2_ohm 8e3\n", "r2_ohm 16e3\n"), "doubled");

    check(merged_gain_code({nominal}, 3, 32, 32) == 3, "nominal corner alone: code 3 (gain 1.0)");
    check(merged_gain_code({doubled}, 3, 32, 32) == 0, "doubled corner alone: code 0 (gain 1.1)");
    // both: code 1 keeps 0.7 and 1.4, inside 0.6 to 1.45; codes 0 and 2 leave 0.55 or 1.7
    check(merged_gain_code({nominal, doubled}, 3, 32, 32) == 1, "two corners: code 1 (nominal first)");
    check(merged_gain_code({doubled, nominal}, 3, 32, 32) == 1, "two corners: code 1 (doubled first)");
    check(merged_gain_code({nominal}, 3, 200, 200) == -1, "a count no band can hold: no code");
    auto counted = counted_candidate(nominal, 3, 32);
    check(counted && counted->ratio == 14, "band 3 counting 32 serves N = 14");
    std::string cut = replaced(replaced(text, "7 0.3 0.000112 0.000112\n", ""), "7 1.5 0.000112 0.000112\n", "");
    check_throws([&] { merged_gain_code({parse_parameters(cut, "gap")}, 3, 32, 32); },
                 "a corner without one of the codes fails");

    // Band 3 holds N = 13, 14 and 15 at counts 34, 32 and 30 on the nominal file
    check(reachable_counts(nominal, 3, 0) == std::set<int>{30, 32, 34}, "band 3 ends its search on counts 30, 32, 34");
    check(reachable_counts(nominal, 3, 2) == std::set<int>{28, 29, 30, 31, 32, 33, 34, 35, 36},
          "two counts of reach either side: 28 to 36");

    // A fast corner (every band 1.25 times faster, R2 doubled) holds only N = 16 in band 3, at count
    // 35, so count 30 there is a target no N gives and must not choose the entry's code
    Parameters fast = doubled;
    for (auto& [band, points] : fast.tuning)
        for (auto& point : points)
            point.frequency *= 1.25;
    check(reachable_counts(fast, 3, 0) == std::set<int>{35}, "fast corner: band 3 ends only on count 35");
    int alone = merged_gain_code({nominal}, 3, 30, 30);
    int fast_alone = merged_gain_code({fast}, 3, 30, 30);
    check(alone == 3 && fast_alone != alone, "count 30: nominal alone code 3, the fast corner alone another");
    check(merged_gain_code({nominal, fast}, 3, 30, 30) == alone, "count 30 unreachable at the fast corner: nominal's code (nominal first)");
    check(merged_gain_code({fast, nominal}, 3, 30, 30) == alone, "count 30 unreachable at the fast corner: nominal's code (fast first)");

    Result table = run("table " + cases + "/nominal.txt " + cases + "/garbled.txt");
    check(table.status != 0, "table with a garbled corner fails");
}

// Detector and pump

// A made-up detector: the DC current plus a bend of 1.4 fC over 30 ps, on the bench's grid
constexpr double bend_current = 30e-6;
constexpr double bend_charge = 1.4e-15;
constexpr double bend_skew = 30e-12;

double bend(double skew)
{
    return bend_current * skew + bend_charge * std::tanh(skew / bend_skew);
}

std::vector<double> bench_grid()
{
    std::vector<double> skews = {0.0};
    for (double ps : {10, 20, 30, 40, 50, 60, 80, 110, 150, 220, 300}) {
        skews.push_back(ps * 1e-12);
        skews.push_back(-ps * 1e-12);
    }
    std::sort(skews.begin(), skews.end());
    return skews;
}

struct OffsetRow {
    double vcp, skew, extra;
};

// The nominal file with its detector entries replaced: charge(skew) at the grid's skews, code 3
// pumping current, and offset rows of charge(skew) plus extra
std::string with_detector(const std::function<double(double)>& charge, double current,
                          const std::vector<OffsetRow>& offsets, const std::vector<double>& skews = bench_grid())
{
    std::string text = slurp(cases + "/nominal.txt");
    text = text.substr(0, text.find("detector_code"));
    std::ostringstream rows;
    rows.precision(12);
    for (const char* vcp : {"0.3", "1.5"}) {
        std::string old = std::string("3 ") + vcp + " 7e-05 7e-05\n";
        std::ostringstream now;
        now << "3 " << vcp << " " << current << " " << current << "\n";
        text = replaced(text, old, now.str());
    }
    rows << "detector_code 3\ndetector_vcp_v 0.9\ndetector_icp_a " << current << "\n";
    rows << "table detector skew_s charge_c\n";
    for (double skew : skews)
        rows << skew << " " << charge(skew) << "\n";
    rows << "end\ntable detector_offset vcp_v skew_s charge_c\n";
    for (const OffsetRow& row : offsets)
        rows << row.vcp << " " << row.skew << " " << charge(row.skew) + row.extra << "\n";
    rows << "end\n";
    return text + rows.str();
}

const std::vector<OffsetRow> flat_offsets = {{0.6, 2e-12, 0.0}, {0.9, -3e-12, 0.0}, {1.2, 4e-12, 0.0}};

std::string bend_text() { return with_detector(bend, bend_current, flat_offsets); }

void test_detector_curve()
{
    Parameters p = parse_parameters(bend_text(), "bend");
    DetectorCurve detector(p);

    double analytic = bend_current + bend_charge / bend_skew;
    check_near(detector.root(0.9) * 1e12, 0.0, 0.01, "bent table: root at zero skew");
    check_near(detector.gain(3, 0.9) / analytic, 1.0, 0.02, "bent table: slope at the root within 2 %");
    check(detector.gain(3, 0.9) > 2.0 * bend_current, "bent table: slope at the root over twice the DC current");

    for (double ps : {13.0, 45.0, 200.0})
        for (double sign : {1.0, -1.0}) {
            double skew = sign * ps * 1e-12;
            check_near(detector.charge(3, skew, 0.9) / bend(skew), 1.0, 0.03,
                       "bent table at " + std::to_string(static_cast<int>(sign * ps)) + " ps within 3 %");
        }

    // past the ends the DC current carries the charge on
    double end = 300e-12;
    check_near(detector.charge(3, 2e-9, 0.9), bend(end) + bend_current * (2e-9 - end), 1e-20,
               "2 ns: the table's end plus the DC current");
    check_near(detector.charge(3, -2e-9, 0.9), bend(-end) - bend_current * (2e-9 - end), 1e-20,
               "-2 ns: the table's end plus the DC current");

    bool rising = true;
    for (double skew = -400e-12; skew < 400e-12; skew += 0.5e-12)
        rising = rising && detector.table_charge(skew + 0.5e-12) > detector.table_charge(skew) &&
                 detector.table_slope(skew) > 0.0;
    check(rising, "bent table: charge rises and slope stays positive from -400 to +400 ps");

    // a code at half the table's current gives half the charge
    Parameters half = p;
    for (auto& point : half.pump[1])
        point.up = point.down = 0.5 * bend_current;
    DetectorCurve halved(half);
    check_near(halved.charge(1, 20e-12, 0.9) / halved.charge(3, 20e-12, 0.9), 0.5, 1e-9,
               "half the DC current, half the charge");
    check_near(halved.gain(1, 0.9) / halved.gain(3, 0.9), 0.5, 1e-9, "half the DC current, half the slope");
}

void test_detector_offset()
{
    // +0.5 fC at 1.2 V; the rows sit off zero skew, which the offset takes out
    std::vector<OffsetRow> raised = {{0.6, 2e-12, 0.0}, {0.9, -3e-12, 0.0}, {1.2, 4e-12, 0.5e-15}};
    Parameters p = parse_parameters(with_detector(bend, bend_current, raised), "raised");
    DetectorCurve detector(p);
    check_near(detector.offset(1.2) - detector.offset(0.9), 0.5e-15, 0.01e-15, "offset at 1.2 V: +0.5 fC");
    check_near(detector.offset(1.05) - detector.offset(0.9), 0.25e-15, 0.01e-15, "offset halfway at 1.05 V");
    check_near(detector.offset(1.4), detector.offset(1.2), 1e-24, "offset held past 1.2 V");

    double slope = detector.gain(3, 1.2);
    double root = detector.root(1.2);
    check_near(root / (-0.5e-15 / slope), 1.0, 0.05, "offset +0.5 fC moves the root by -0.5 fC over the slope");
    check_near(detector.charge(3, root, 1.2), 0.0, 1e-21, "no charge at the root at 1.2 V");
    check_near(detector.root(0.9), 0.0, 0.01e-12, "root at the table's vcp stays at zero");
    check_near(detector.charge(3, 0.0, 1.2) - detector.charge(3, 0.0, 0.9), 0.5e-15, 0.01e-15,
               "charge at zero skew 0.5 fC higher at 1.2 V");
}

void test_detector_table_failures()
{
    std::vector<double> grid = bench_grid();
    auto without = [&](std::vector<double> drop) {
        std::vector<double> kept;
        for (double skew : grid)
            if (std::none_of(drop.begin(), drop.end(), [&](double d) { return std::fabs(d - skew) < 1e-15; }))
                kept.push_back(skew);
        return kept;
    };
    auto fails = [&](const std::string& text, const std::string& name) {
        check_throws([&] { parse_parameters(text, name); }, name);
    };

    fails(with_detector([](double s) { return -bend(s); }, bend_current, flat_offsets),
          "detector charge falling with skew fails");
    fails(with_detector([](double s) { return bend(s) + 12e-15; }, bend_current, flat_offsets),
          "detector charge positive at its most negative skew fails");
    fails(with_detector([](double s) { return bend(s) - 12e-15; }, bend_current, flat_offsets),
          "detector charge negative at its most positive skew fails");
    fails(with_detector(bend, bend_current, flat_offsets, without({30e-12})), "detector table without 30 ps fails");
    fails(with_detector(bend, bend_current, flat_offsets, without({-20e-12, -30e-12})),
          "detector table with a 30 ps step at -40 to -10 ps fails");
    fails(with_detector(bend, bend_current, flat_offsets, without({60e-12})),
          "detector table without 60 ps (50 to 80 ps) fails");
    fails(with_detector(bend, bend_current, flat_offsets, without({220e-12, 300e-12})),
          "detector table stopping at 150 ps fails");
    std::vector<double> short_grid = without({220e-12, 300e-12});
    short_grid.push_back(200e-12);
    fails(with_detector(bend, bend_current, flat_offsets, short_grid), "detector table stopping at 200 ps fails");
    fails(with_detector(bend, bend_current, flat_offsets, without({-220e-12})),
          "detector table with a 150 ps step beyond 60 ps fails");

    std::string good = bend_text();
    fails(replaced(good, "\n0 0\n", "\n0 0fC\n"), "detector table with a garbled row fails");
    fails(replaced(good, "\n0 0\n", "\n0 0 1\n"), "detector row with three numbers fails");
    fails(replaced(good, "detector_icp_a", "# detector_icp_a"), "missing detector_icp_a fails");
    fails(replaced(good, "detector_code 3\n", ""), "missing detector_code fails");
    fails(replaced(good, "detector_vcp_v 0.9\n", ""), "missing detector_vcp_v fails");
    fails(replaced(good, "detector_code 3", "detector_code 8"), "detector_code 8 fails");
    fails(replaced(good, "detector_code 3", "detector_code 2.5"), "detector_code 2.5 fails");
    fails(replaced(good, "detector_icp_a 3e-05", "detector_icp_a -3e-05"), "a negative detector_icp_a fails");

    std::string without_table = good.substr(0, good.find("table detector skew_s")) +
                                good.substr(good.find("table detector_offset"));
    fails(without_table, "missing detector table fails");
    fails(good.substr(0, good.find("table detector_offset")), "missing detector_offset table fails");
    fails(with_detector(bend, bend_current, {{0.6, 0.0, 0.0}, {1.2, 0.0, 0.0}}), "two offset rows fail");
    fails(with_detector(bend, bend_current, {{0.6, 0.0, 0.0}, {0.6, 5e-12, 0.0}, {1.2, 0.0, 0.0}}),
          "offset rows at two vcp fail");
    fails(with_detector(bend, bend_current, {{0.9, 0.0, 0.0}, {0.6, 0.0, 0.0}, {1.2, 0.0, 0.0}}),
          "offset rows out of order fail");
    fails(with_detector(bend, bend_current, {{0.6, 0.0, 0.0}, {0.9, 35e-12, 0.0}, {1.2, 0.0, 0.0}}),
          "an offset row at 35 ps fails");

    // skews out of order
    std::vector<double> swapped = grid;
    std::swap(swapped[3], swapped[4]);
    fails(with_detector(bend, bend_current, flat_offsets, swapped), "detector rows out of skew order fail");

    // the same grid a few ps off its nominal skews still reads
    std::vector<double> measured;
    for (double skew : grid)
        measured.push_back(skew - 0.8e-12);
    bool read = true;
    try {
        parse_parameters(with_detector(bend, bend_current, flat_offsets, measured), "measured");
    } catch (const ModelError& error) {
        read = false;
        std::printf("     (%s)\n", error.what());
    }
    check(read, "detector grid 0.8 ps off its nominal skews reads");
}

Result run_detector(const std::string& params, const std::string& checks)
{
    write(work + "/checks.txt", checks);
    return run("detector " + params + " " + work + "/checks.txt");
}

std::string check_line(const char* kind, int code, double vcp, double skew, double charge)
{
    char line[160];
    std::snprintf(line, sizeof line, "%s %d %.3f %.6e %.6e\n", kind, code, vcp, skew, charge);
    return line;
}

// The detector command against the made-up detector's own cycles
std::string bend_checks(double heldout_factor, double code7_factor, double identical_shift)
{
    std::string text = "# kind code vcp_v skew_s charge_c\n";
    for (double ps : {-200, -45, -13, 13, 45, 200})
        text += check_line("heldout", 3, 0.9, ps * 1e-12, heldout_factor * bend(ps * 1e-12));
    for (double ps : {-10, -3, 4, 10}) {
        text += check_line("code", 0, 0.9, ps * 1e-12, 38.5e-6 / bend_current * bend(ps * 1e-12));
        text += check_line("code", 7, 0.9, ps * 1e-12, code7_factor * 112e-6 / bend_current * bend(ps * 1e-12));
    }
    for (double ps : {-7, 6})
        text += check_line("identical", 3, 0.9, ps * 1e-12, bend(ps * 1e-12) - identical_shift);
    return text;
}

void test_detector_command()
{
    std::vector<OffsetRow> raised = {{0.6, 2e-12, -0.3e-15}, {0.9, -3e-12, 0.0}, {1.2, 4e-12, 0.5e-15}};
    std::string params = work + "/bend.txt";
    write(params, with_detector(bend, bend_current, raised));

    Result own = run_detector(params, bend_checks(1.0, 1.0, 0.8e-15));
    double analytic = bend_current + bend_charge / bend_skew;
    check(own.status == 0, "detector command on the made-up detector", own.out);
    check_near(figure(own, "detector_dc_ua"), 30.0, 1e-6, "detector_dc_ua is the DC current");
    check_near(figure(own, "detector_slope_ua") / (analytic * 1e6), 1.0, 0.02, "detector_slope_ua within 2 %");
    check_near(figure(own, "detector_ratio"), analytic / bend_current, 0.05, "detector_ratio 2.56");
    check_near(figure(own, "detector_root_ps"), 0.0, 0.01, "detector_root_ps 0");
    check_near(figure(own, "detector_zero_fc"), 0.0, 1e-6, "detector_zero_fc 0");
    check_near(figure(own, "detector_offset_fc_600mv"), -0.3, 0.01, "detector_offset_fc_600mv -0.3");
    check_near(figure(own, "detector_offset_fc_900mv"), 0.0, 0.01, "detector_offset_fc_900mv 0");
    check_near(figure(own, "detector_offset_fc_1200mv"), 0.5, 0.01, "detector_offset_fc_1200mv +0.5");
    check(figure(own, "detector_heldout_err_pct") < 3.0, "heldout cycles within 3 % of the table");
    check_near(figure(own, "detector_code0_err_pct"), 0.0, 1.0, "code 0 slope as the table's");
    check_near(figure(own, "detector_code7_err_pct"), 0.0, 1.0, "code 7 slope as the table's");
    check_near(figure(own, "edge_charge_fc"), 0.8, 0.02, "edge_charge_fc: identical edges 0.8 fC lower");

    Result doubled = run_detector(params, bend_checks(2.0, 2.0, -0.8e-15));
    check(figure(doubled, "detector_heldout_err_pct") > 45.0, "heldout cycles at twice the charge: 50 %");
    check_near(figure(doubled, "detector_code7_err_pct"), 100.0, 1.0, "code 7 at twice the charge: +100 %");
    check_near(figure(doubled, "detector_code0_err_pct"), 0.0, 1.0, "code 0 unchanged beside it");
    check_near(figure(doubled, "edge_charge_fc"), -0.8, 0.02, "identical edges 0.8 fC higher: -0.8 fC");

    // the worst heldout cycle, first and last
    auto two_heldout = [&](double first, double second) {
        std::string text = bend_checks(1.0, 1.0, 0.0);
        std::string rest;
        std::istringstream lines(text);
        std::string line;
        while (std::getline(lines, line))
            if (line.rfind("heldout", 0) != 0)
                rest += line + "\n";
        rest += check_line("heldout", 3, 0.9, -45e-12, first * bend(-45e-12));
        rest += check_line("heldout", 3, 0.9, 45e-12, second * bend(45e-12));
        return figure(run_detector(params, rest), "detector_heldout_err_pct");
    };
    // the deck 10 % over the model is 0.1 / 1.1 of the deck's charge
    check_near(two_heldout(1.10, 1.02), 100.0 / 11.0, 0.3, "worst heldout cycle is the first");
    check_near(two_heldout(1.02, 1.10), 100.0 / 11.0, 0.3, "worst heldout cycle is the last");

    // failures: a kind missing, too few rows, garbled lines
    auto drop = [](const std::string& text, const std::string& kind, int keep) {
        std::string out;
        std::istringstream lines(text);
        std::string line;
        int kept = 0;
        while (std::getline(lines, line))
            if (line.rfind(kind, 0) != 0 || kept++ < keep)
                out += line + "\n";
        return out;
    };
    std::string checks = bend_checks(1.0, 1.0, 0.0);
    for (const char* kind : {"heldout", "code", "identical"}) {
        Result missing = run_detector(params, drop(checks, kind, 0));
        check(missing.status == 1 && std::isnan(figure(missing, "detector_slope_ua")),
              std::string("detector command without ") + kind + " cycles fails");
    }
    Result one_identical = run_detector(params, drop(checks, "identical", 1));
    check(one_identical.status == 1, "detector command with one identical cycle fails");
    Result one_side = run_detector(params, drop(checks, "heldout", 3));
    check(one_side.status == 1, "detector command with heldout cycles on one side of zero fails");
    Result garbled = run_detector(params, checks + "heldout 3 0.9 1.3e-11\n");
    check(garbled.status == 1 && std::isnan(figure(garbled, "detector_slope_ua")),
          "detector command with a four-field line fails");
    Result word = run_detector(params, checks + "heldout 3 0.9 1.3e-11 1fC\n");
    check(word.status == 1, "detector command with a unit on a charge fails");
    Result kind = run_detector(params, checks + "spare 3 0.9 1.3e-11 1e-15\n");
    check(kind.status == 1, "detector command with an unknown kind fails");
    Result other = run_detector(params, checks + "heldout 5 0.9 1.3e-11 1e-15\n");
    check(other.status == 1, "detector command with a heldout cycle off the table's code fails");
    Result narrow = run(std::string("detector ") + params);
    check(narrow.status == 2, "detector command without a checks file is a usage error");
}

Result run_inloop(const std::string& params, const std::string& charges, const std::string& options)
{
    write(work + "/charges.txt", charges);
    return run("inloop " + params + " " + work + "/charges.txt " + options);
}

void test_inloop_command()
{
    std::string params = work + "/bend_flat.txt";
    write(params, bend_text());
    auto charges = [](double factor, int rows) {
        std::string text;
        for (int k = 0; k < rows; ++k) {
            double error = (-30.0 + 20.0 * k) * 1e-12;
            char line[120];
            std::snprintf(line, sizeof line, "%.6e %.6e 0.9\n", error, factor * bend(error));
            text += line;
        }
        return text;
    };
    Result same = run_inloop(params, charges(1.0, 5), "--code 3");
    check(same.status == 0, "inloop on the table's own charges", same.out);
    check_near(figure(same, "inloop_table_ratio"), 1.0, 0.01, "inloop on the table's own charges: ratio 1");
    check_near(figure(same, "inloop_slope_ua"), figure(same, "table_slope_ua"), 0.01 * figure(same, "table_slope_ua"),
               "inloop and table slopes agree");
    Result doubled = run_inloop(params, charges(2.0, 5), "--code 3");
    check_near(figure(doubled, "inloop_table_ratio"), 2.0, 0.02, "inloop at twice the charge: ratio 2");
    Result negative = run_inloop(params, charges(-1.0, 5), "--code 3");
    check_near(figure(negative, "inloop_table_ratio"), -1.0, 0.01, "inloop of the wrong sign: ratio -1");

    Result three = run_inloop(params, charges(1.0, 3), "--code 3");
    check(three.status == 1 && std::isnan(figure(three, "inloop_table_ratio")), "inloop with three cycles fails");
    Result narrow = run_inloop(params, "0 0 0.9\n1e-11 1e-15 0.9\n2e-11 2e-15 0.9\n3e-11 3e-15 0.9\n", "--code 3");
    check(narrow.status == 1, "inloop over 30 ps of error fails");
    Result garbled = run_inloop(params, charges(1.0, 5) + "1e-11 oops 0.9\n", "--code 3");
    check(garbled.status == 1, "inloop with a garbled line fails");
    Result no_code = run_inloop(params, charges(1.0, 5), "");
    check(no_code.status == 2, "inloop without --code is a usage error");
}

// Bounded start: the filter at 0.85 V, hold off, ref at 10 ns and fb placed at the skew
struct OneCycle {
    double skew = 0.0;          // s, as the loop's edges fell
    double filter_charge = 0.0; // C gained over the cycle
    double expected = 0.0;      // C, Q_c at the skew and vcp at the reset
};

OneCycle one_cycle(const Parameters& p, double skew, bool hold = false)
{
    Quiet quiet;
    quiet.out.band = 3;
    quiet.out.icp = 3;
    quiet.out.hold = hold;
    quiet.out.hsel = 4;
    Loop loop(p, quiet);
    loop.preset({0.85, 0.85, 0.85, 0.0});
    loop.place_first_feedback(10e-9 + skew);
    loop.start(10e-9, 0.0);
    const Filter& f = p.filter;
    auto charge = [&] { return f.c1 * loop.state().vcp + f.c2 * loop.state().c2top + f.c3 * loop.state().vctrl; };
    double before = charge();
    loop.run(10e-9 + std::fabs(skew) + 2e-9);

    OneCycle cycle;
    cycle.skew = loop.feedback_edges().at(0) - loop.reference_edges().at(0);
    cycle.filter_charge = charge() - before;
    cycle.expected = DetectorCurve(p).charge(3, cycle.skew, loop.state().vcp);
    return cycle;
}

void test_event_detector()
{
    Parameters p = parse_parameters(bend_text(), "bend");
    for (double skew : {20e-12, -20e-12, 2e-9, -2e-9}) {
        OneCycle cycle = one_cycle(p, skew);
        std::string tag = std::to_string(static_cast<int>(std::lround(skew * 1e12))) + " ps";
        check_near(cycle.filter_charge / cycle.expected, 1.0, 0.01, "one cycle at " + tag + " delivers Q(s) within 1 %");
        check(std::fabs(cycle.skew - skew) < 2e-12, "the cycle at " + tag + " fell within 2 ps of its placing");
    }
    OneCycle small = one_cycle(p, 20e-12);
    check(small.filter_charge > 2.0 * bend_current * small.skew,
          "at 20 ps the cycle gives over twice the DC current's charge");

    // a pump with UP 20 % above DN: the table holds the charge within its span, and far past it
    // the pulses carry on at their own currents
    Parameters strong_up = p;
    for (auto& point : strong_up.pump[3]) {
        point.up = 1.1 * bend_current;
        point.down = 0.9 * bend_current;
    }
    OneCycle skewed = one_cycle(strong_up, 20e-12);
    check_near(skewed.filter_charge / skewed.expected, 1.0, 0.01, "UP 20 % over DN: 20 ps still delivers Q(s)");
    OneCycle far = one_cycle(strong_up, 5e-9);
    double beyond = 1.1 * bend_current * (far.skew - 300e-12);
    check_near(far.filter_charge, bend(300e-12) + beyond, 0.002 * beyond,
               "UP 20 % over DN at 5 ns: the table's end, then UP's own current");

    // with hold on the pump is steered away and no step is added
    OneCycle held = one_cycle(p, 20e-12, true);
    Quiet quiet;
    quiet.out.band = 3;
    quiet.out.icp = 3;
    quiet.out.hold = true;
    Loop idle(p, quiet);
    idle.preset({0.85, 0.85, 0.85, 0.0});
    idle.stop_reference(0.0, 1.0);
    idle.start(10e-9, 0.0);
    idle.run(10e-9 + 20e-12 + 2e-9);
    const Filter& f = p.filter;
    double idle_charge = f.c1 * (idle.state().vcp - 0.85) + f.c2 * (idle.state().c2top - 0.85) +
                         f.c3 * (idle.state().vctrl - 0.85);
    check_near(held.filter_charge, idle_charge, 1e-21, "hold on: the cycle adds no charge");

    // the pump's current gone: no charge at any skew
    Parameters open = p;
    for (auto& [code, points] : open.pump)
        for (auto& point : points)
            point.up = point.down = 0.0;
    check_near(one_cycle(open, 20e-12).filter_charge, 0.0, 1e-22, "no pump current: no charge");
}

void test_detector_analysis()
{
    std::string text = bend_text();
    Parameters p = parse_parameters(text, "bend");
    Parameters doubled = parse_parameters(with_detector([](double s) { return 2.0 * bend(s); }, bend_current,
                                                        flat_offsets), "doubled");
    Candidate at;
    for (const Candidate& c : candidates(p))
        if (c.ratio == 14 && c.band == 3)
            at = c;
    OperatingPoint single = operate(p, at, 3);
    OperatingPoint twice = operate(doubled, at, 3);
    double analytic = bend_current + bend_charge / bend_skew;
    check_near(single.icp / analytic, 1.0, 0.02, "the analysis takes the slope at the root as its Icp");
    check_near(twice.icp / single.icp, 2.0, 1e-6, "twice the table's slope, twice the analysis' Icp");
    check(twice.figures.crossover > 1.5 * single.figures.crossover, "twice the slope gives the higher crossover");
    check_near(gain_ratio(doubled, at, 3) / gain_ratio(p, at, 3), 2.0, 1e-6, "twice the slope, twice the gain ratio");

    Result point = run("point " + work + "/bend_flat.txt --n 14 --band 3 --icp-code 3");
    check_near(figure(point, "point_icp_ua") / (analytic * 1e6), 1.0, 0.02, "point_icp_ua is the slope at the root");
    check_near(figure(point, "point_static_phase_ps"), 0.0, 0.01, "point_static_phase_ps 0 on a symmetric table");

    // the nominal file's table is its DC current, 0.007 fC high at zero skew
    Result nominal = run("analyse " + cases + "/nominal.txt");
    int rows = 0, phases = 0;
    std::istringstream lines(nominal.out);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream split(line);
        std::vector<std::string> words;
        std::string word;
        while (split >> word)
            words.push_back(word);
        if (words.size() == 12 && words[0] != "n")
            ++rows;
        if (words.size() == 5 && words[0] == "static_phase") {
            ++phases;
            check_near(std::stod(words[4]), -0.1, 0.001, "static phase of n " + words[1] + " band " + words[2]);
        }
    }
    check(rows > 0 && rows == phases, "analyse prints a static phase line for each row of its table");
    check_near(figure(nominal, "static_phase_max_ps"), 0.1, 0.001, "static_phase_max_ps on the nominal file");

    std::vector<OperatingPoint> first(2), last(2);
    first[0].static_phase = -3e-12;
    first[1].static_phase = 1e-12;
    last[0].static_phase = 1e-12;
    last[1].static_phase = -3e-12;
    first[0].figures.bandwidth = first[1].figures.bandwidth = last[0].figures.bandwidth = last[1].figures.bandwidth = 1e6;
    check_near(worst_of(first).static_phase_max, 3e-12, 1e-18, "largest static phase, first of two");
    check_near(worst_of(last).static_phase_max, 3e-12, 1e-18, "largest static phase, last of two");
    check(worst_of(last).at_static_phase_max == 1, "largest static phase found at the second point");
}

void test_fitted_slope()
{
    check_near(fitted_slope({0.0, 1.0, 2.0, 3.0}, {1.0, 3.0, 5.0, 7.0}), 2.0, 1e-12, "least-squares slope of a line");
    check_throws([] { fitted_slope({1.0, 1.0}, {0.0, 2.0}); }, "least-squares slope at one skew fails");
}

}  // namespace

// The curve command on band 3 of the nominal file, a straight line of 210 MHz/V through 700 MHz
void test_curve_command()
{
    Result line = run("curve " + cases + "/nominal.txt --band 3 --from 0.55 --to 1.15 --points 3");
    std::istringstream rows(line.out);
    double v[3] = {}, f[3] = {};
    bool read = true;
    for (int k = 0; k < 3; ++k)
        read = read && static_cast<bool>(rows >> v[k] >> f[k]);
    check(line.status == 0 && read && std::fabs(v[1] - 0.85) < 1e-9 && std::fabs(f[1] - 700e6) < 1e3 &&
              std::fabs(f[2] - f[0] - 126e6) < 1e3,
          "curve gives 700 MHz at 0.85 V and 126 MHz over 0.6 V on band 3");

    Result garbled = run("curve " + cases + "/garbled.txt --band 3 --from 0.55 --to 1.15");
    check(garbled.status == 1 && garbled.out.empty(), "curve on a garbled file exits 1 and prints nothing");
    Result backward = run("curve " + cases + "/nominal.txt --band 3 --from 1.15 --to 0.55");
    check(backward.status == 2 && backward.out.empty(), "curve with --to below --from is a usage error");
}

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::fprintf(stderr, "usage: test_model BIN CASES_DIR WORK_DIR\n");
        return 2;
    }
    binary = argv[1];
    cases = argv[2];
    work = argv[3];

    test_gain_sweep();
    test_margin_closed_form();
    test_curves();
    test_filter_extraction();
    test_parameter_files();
    test_worst();
    test_filter_solution();
    test_second_order_step();
    test_step_command();
    test_replay_offset();
    test_replay_reference_edges();
    test_replay_worst_edge();
    test_replay_command();
    test_lock();
    test_merged_table();
    test_curve_command();
    test_detector_curve();
    test_detector_offset();
    test_detector_table_failures();
    test_detector_command();
    test_inloop_command();
    test_event_detector();
    test_detector_analysis();
    test_fitted_slope();

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
