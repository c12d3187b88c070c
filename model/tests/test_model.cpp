// Known-answer tests for the loop model: usage is test_model BIN CASES_DIR WORK_DIR
#include "analysis.hpp"
#include "curves.hpp"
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

    Result table = run("table " + cases + "/nominal.txt " + cases + "/garbled.txt");
    check(table.status != 0, "table with a garbled corner fails");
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

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
