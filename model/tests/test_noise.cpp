// Known-answer tests for the noise file and the jitter estimate: usage is test_noise BIN CASES_DIR WORK_DIR
#include "jitter.hpp"
#include "linear.hpp"
#include "noise.hpp"
#include "parameters.hpp"

#include <sys/wait.h>

#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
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

void check_relative(double value, double expected, double tolerance, const std::string& name)
{
    char detail[160];
    std::snprintf(detail, sizeof detail, "got %.9g, expected %.9g within %.2g of it", value, expected, tolerance);
    check(std::isfinite(value) && std::fabs(value - expected) <= tolerance * std::fabs(expected), name, detail);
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

Spectrum flat(const std::string& name, double value)
{
    return Spectrum(name, {1e3, 1e8}, {value, value});
}

// One node kind of flat white current and nothing else, so the free ring is L = a / f^2
NoiseSources quiet_sources(double ring_frequency)
{
    NoiseSources n;
    n.ring_frequency = ring_frequency;
    RingNode node;
    node.count = 8;
    node.q_max = 20e-15;
    node.gamma_rms = 0.5;
    node.gamma_dc = 0.1;
    node.white = flat("white", 0.0);
    node.flicker = flat("flicker", 0.0);
    n.ring["tap"] = node;
    n.bias_gain = 1e9;
    n.bias_voltage = flat("bias", 0.0);
    n.vctrl_gain = 200e6;
    n.vctrl_voltage = flat("vctrl", 0.0);
    n.pump_on = 0.1e-12;
    n.pump_current = flat("pump", 0.0);
    return n;
}

// A type-II second-order loop: C1 and C3 negligible and fref so high that the sampling delay
// vanishes. Then wn^2 = Icp Kvco / (N C2) and 2 zeta wn = Icp Kvco R2 / N, and with
//   D = (wn^2 - w^2)^2 + (2 zeta wn w)^2
// the VCO's noise sees |1 / (1 + G)|^2 = w^4 / D and the reference's |G / (1 + G)|^2 =
// (wn^4 + (2 zeta wn w)^2) / D.
constexpr double natural = 2 * pi * 200e3;
constexpr double damping = 0.7;

LoopPoint type_two()
{
    LoopPoint loop;
    loop.icp = 40e-6;
    loop.kvco = 400e6;
    loop.ratio = 14;
    loop.fref = 1e12;
    loop.filter.c2 = loop.icp * loop.kvco / (loop.ratio * natural * natural);
    loop.filter.r2 = 2 * damping * natural * loop.ratio / (loop.icp * loop.kvco);
    loop.filter.c1 = loop.filter.c2 * 1e-4;
    loop.filter.r3 = 1.0;
    loop.filter.c3 = 1e-19;
    return loop;
}

double denominator(double w)
{
    return std::pow(natural * natural - w * w, 2) + std::pow(2 * damping * natural * w, 2);
}

double high_pass(double w) { return std::pow(w, 4) / denominator(w); }

double low_pass(double w)
{
    return (std::pow(natural, 4) + std::pow(2 * damping * natural * w, 2)) / denominator(w);
}

// Integration

void test_integral()
{
    double low = jitter_low, high = jitter_high;
    check_relative(integrate([](double) { return 3e-12; }, low, high, 200), 3e-12 * (high - low), 1e-12,
                   "flat 3e-12 rad^2/Hz over 10 kHz to 25 MHz");
    check_relative(integrate([](double f) { return 1e-2 / (f * f); }, low, high, 200), 1e-2 * (1 / low - 1 / high),
                   1e-12, "1e-2 / f^2 over 10 kHz to 25 MHz");
    check_relative(integrate([](double f) { return 5e-8 / f; }, low, high, 200), 5e-8 * std::log(high / low), 1e-12,
                   "5e-8 / f over 10 kHz to 25 MHz");
    check_relative(integrate([](double f) { return 2e-20 * f; }, 1e4, 2e4, 7), 1e-20 * (4e8 - 1e8), 1e-12,
                   "a rising line over 10 to 20 kHz");
    check(integrate([](double) { return 0.0; }, low, high, 200) == 0.0, "a zero spectrum integrates to zero");
    // a zero end makes a straight segment: 1 at 10 kHz falling to 0 at 100 kHz holds 45000
    auto step = [](double f) { return f < 1e5 ? 1.0 : 0.0; };
    check_relative(integrate(step, 1e4, 1e6, 1), 4.5e4, 1e-12, "a PSD falling to zero: a straight segment");
    std::vector<double> grid = offset_grid(low, high, 200);
    check(grid.front() == low && grid.back() == high && grid.size() == 681, "the grid runs exactly from 10 kHz to 25 MHz",
          std::to_string(grid.size()) + " points");
}

// Transfer functions

void test_vco_noise_in_type_two()
{
    LoopPoint loop = type_two();
    double frequency = loop.ratio * loop.fref;
    NoiseSources n = quiet_sources(frequency);
    RingNode& node = n.ring["tap"];
    node.white = flat("white", 4e-24);

    // S_phi = count gamma_rms^2 S_i / (q_max^2 w^2) = a / f^2
    double a = node.count * 0.25 * 4e-24 / (std::pow(node.q_max, 2) * std::pow(2 * pi, 2));
    check_relative(ring_device_phase(n, 1e6, frequency), a / 1e12, 1e-12, "free ring a / f^2 at 1 MHz");

    for (double f : {30e3, 200e3, 1e6, 5e6}) {
        double w = 2 * pi * f;
        check_relative(output_phase(n, loop, f)[ring_source], a / (f * f) * high_pass(w), 2e-3,
                       "ring through |1 / (1 + G)|^2 at " + std::to_string(int(f / 1e3)) + " kHz");
    }

    // integral over 0 to infinity of (a / f^2) w^4 / D is pi^2 a / (2 zeta wn); less the tails
    // a f1^3 / (3 fn^4) below 10 kHz and a / f2 above 25 MHz
    double fn = natural / (2 * pi);
    double expected = pi * pi * a / (2 * damping * natural) - a * std::pow(jitter_low, 3) / (3 * std::pow(fn, 4)) -
                      a / jitter_high;
    JitterEstimate estimate = estimate_jitter(n, loop);
    check_relative(estimate.variance[ring_source], expected, 2e-3, "white-FM ring in a type-II loop: integral");
    check_relative(estimate.seconds(ring_source), std::sqrt(expected) / (2 * pi * frequency), 1e-3,
                   "white-FM ring: sigma_t = sqrt(integral) / (2 pi f_out)");
    double others = 0.0;
    for (int s = 0; s < source_count; ++s)
        if (s != ring_source)
            others += estimate.variance[s];
    check(others == 0.0, "the quiet sources add nothing");

    // the same noise in the flicker column goes through gamma_dc, 25 times weaker here
    node.white = flat("white", 0.0);
    node.flicker = flat("flicker", 4e-24);
    check_relative(ring_device_phase(n, 1e6, frequency), a / 1e12 * 0.01 / 0.25, 1e-12,
                   "flicker current goes through gamma_dc");
}

void test_reference_and_pump()
{
    LoopPoint loop = type_two();
    double frequency = loop.ratio * loop.fref;
    NoiseSources n = quiet_sources(frequency);
    n.reference_time = 2e-18;
    n.detector_time = 1e-18;
    n.divider_time = 2e-18;
    double variance = (4 + 1 + 4) * 1e-36;
    double at_reference = std::pow(2 * pi * loop.fref, 2) * variance * 2 / loop.fref;
    for (double f : {30e3, 300e3, 3e6}) {
        double w = 2 * pi * f;
        check_relative(output_phase(n, loop, f)[reference_source], 196 * at_reference * low_pass(w), 2e-3,
                       "reference through N^2 |G / (1 + G)|^2 at " + std::to_string(int(f / 1e3)) + " kHz");
    }

    // the pump's current: (2 pi N / Icp)^2 |G / (1 + G)|^2 T fref S_i
    n.reference_time = n.detector_time = n.divider_time = 0.0;
    n.pump_current = flat("pump", 1e-23);
    double gated = 1e-23 * n.pump_on * loop.fref;
    double scale = std::pow(2 * pi * loop.ratio / loop.icp, 2) * gated;
    for (double f : {30e3, 300e3, 3e6}) {
        double w = 2 * pi * f;
        check_relative(output_phase(n, loop, f)[pump_source], scale * low_pass(w), 2e-3,
                       "pump through (2 pi N / Icp)^2 |G / (1 + G)|^2 at " + std::to_string(int(f / 1e3)) + " kHz");
    }

    // the same current sent through the VCO's path would be high-passed, and far from the answer
    double right = integrate([&](double f) { return scale * low_pass(2 * pi * f); }, jitter_low, jitter_high, 200);
    double swapped = integrate([&](double f) { return scale * high_pass(2 * pi * f); }, jitter_low, jitter_high, 200);
    double estimated = estimate_jitter(n, loop).variance[pump_source];
    check_relative(estimated, right, 2e-3, "pump variance over the band");
    check(swapped > 4 * estimated, "the pump through the VCO's path would give another answer",
          std::to_string(swapped) + " against " + std::to_string(estimated));

    // the output buffer is flat after the loop: (2 pi f sigma)^2 2 / f over the band
    n.pump_current = flat("pump", 0.0);
    n.output_time = 1e-18;
    double buffer = std::pow(2 * pi * frequency * 1e-18, 2) * 2 / frequency * (jitter_high - jitter_low);
    check_relative(estimate_jitter(n, loop).variance[buffer_source], buffer, 1e-9, "output buffer, flat after the loop");
}

void test_scaling()
{
    NoiseSources n = quiet_sources(800e6);
    n.ring["tap"].white = flat("white", 1e-24);
    n.bias_voltage = flat("bias", 1e-18);
    check_relative(ring_device_phase(n, 1e6, 600e6), ring_device_phase(n, 1e6, 800e6) * 0.5625, 1e-12,
                   "ring devices at 600 MHz: (600 / 800)^2 of ring_hz's");
    check_relative(bias_line_phase(n, 1e6, 600e6), bias_line_phase(n, 1e6, 800e6) * 0.5625, 1e-12,
                   "bias line at 600 MHz: its gain goes as f");
    check_relative(bias_line_phase(n, 2e6, 800e6), 1e18 * 1e-18 / 4e12, 1e-12, "bias line K^2 S_v / f^2 at 2 MHz");
    n.bias_gain = -n.bias_gain;
    check_relative(bias_line_phase(n, 2e6, 800e6), 1e18 * 1e-18 / 4e12, 1e-12, "a negative bias gain gives the same noise");
}

JitterEstimate made(double variance, double frequency)
{
    JitterEstimate estimate;
    estimate.variance[ring_source] = variance;
    estimate.frequency = frequency;
    return estimate;
}

void test_worst()
{
    JitterEstimate small = made(1e-4, 700e6), large = made(4e-4, 700e6);
    check(worst_jitter({small, large}) == 1, "worst of two: the larger second");
    check(worst_jitter({large, small}) == 0, "worst of two: the larger first");
    // the same phase at a lower frequency is more time
    JitterEstimate slow = made(1e-4, 600e6), fast = made(1e-4, 800e6);
    check(worst_jitter({fast, slow}) == 1 && worst_jitter({slow, fast}) == 0,
          "worst of two: equal phase, the lower frequency");
    check_relative(small.total_seconds(), 0.01 / (2 * pi * 700e6), 1e-12, "1e-4 rad^2 at 700 MHz");
    check_throws([] { worst_jitter({}); }, "no point to take a worst from fails");
}

// The noise file

void test_reader()
{
    NoiseSources n = read_noise(cases + "/noise_nominal.txt");
    check(n.ring.size() == 2 && n.ring.at("tap").count == 8 && n.ring.at("tail").count == 4,
          "nominal noise file: two node kinds");
    check_relative(n.pump_on, 250e-12, 1e-12, "nominal noise file: pump on-time");
    check_relative(n.bias_voltage.at(3e5), 2.25e-16 * std::pow(2.65e-18 / 2.25e-16, std::log10(3.0)), 1e-9,
                   "log-log interpolation between 100 kHz and 1 MHz");
    check_throws([&] { n.bias_voltage.at(999.0); }, "a table asked below its span fails");
    check_throws([&] { n.bias_voltage.at(1.01e8); }, "a table asked above its span fails");

    // the ring figure by hand from the file's numbers at 1 MHz
    double w = 2 * pi * 1e6;
    double tap = 8 * (0.45 * 0.45 * 2e-24 + 0.06 * 0.06 * 2e-24) / std::pow(18e-15, 2);
    double tail = 4 * (0.2 * 0.2 * 1e-24 + 0.02 * 0.02 * 1e-25) / std::pow(40e-15, 2);
    double devices = (tap + tail) / (w * w);
    double line = 2.2e9 * 2.2e9 * 2.65e-18 / 1e12;
    check_relative(ring_bias_margin_db(n), 10 * std::log10(devices / line), 1e-9, "ring figure by hand");
    NoiseSources quiet = n;
    quiet.bias_voltage = flat("bias", 0.0);
    check_throws([&] { ring_bias_margin_db(quiet); }, "a bias line with no noise gives no ring figure");

    std::string text = slurp(cases + "/noise_nominal.txt");
    check_throws([] { read_noise(cases + "/noise_garbled.txt"); }, "garbled noise file fails");
    check_throws([] { read_noise(work + "/no_such_noise.txt"); }, "missing noise file fails");
    check_throws([&] { parse_noise(replaced(text, "out_time_s 1e-12\n", ""), "cut"); }, "missing out_time_s fails");
    check_throws([&] { parse_noise(text + "pfd_time_s 1e-12\n", "twice"); }, "repeated pfd_time_s fails");
    check_throws([&] { parse_noise(text + "supply_gain_hz_per_v 1e8\n", "unknown"); }, "unknown entry fails");
    check_throws([&] { parse_noise(replaced(text, "1e8 2.65e-22\nend", "1e8 2.65e-22\n"), "open"); },
                 "table without end fails");
    check_throws([&] { parse_noise(text + "table pump_current freq_hz a2_per_hz\n1e3 1\n1e8 1\nend\n", "again"); },
                 "repeated table fails");
    check_throws([&] { parse_noise(replaced(text, "tail 4 40e-15 0.2 0.02\n", ""), "orphan"); },
                 "currents for a node kind that ring_node lacks fail");
    check_throws([&] { parse_noise(replaced(text, "tail 4 40e-15", "tail 4 40e-15 0.2 0.02\ntail 4 40e-15"), "kind"); },
                 "a node kind given twice fails");
    check_throws([&] { parse_noise(replaced(text, "tail 4 ", "3 4 "), "numeric"); }, "a node kind that is a number fails");
    check_throws([&] { parse_noise(replaced(text, "tail 4 ", "tail 2.5 "), "count"); }, "a count of 2.5 fails");
    check_throws([&] { parse_noise(replaced(text, "tail 1e5 ", "tail 2e5 "), "lists"); },
                 "node kinds with different frequency lists fail");
    check_throws([&] { parse_noise(replaced(text, "1e6 2.65e-18", "1e4 2.65e-18"), "order"); },
                 "frequencies out of order fail");
    check_throws([&] { parse_noise(replaced(text, "1e6 2.65e-18", "1e6 -2.65e-18"), "negative"); },
                 "a negative PSD fails");
    check_throws([&] { parse_noise(replaced(text, "pump_on_s 250e-12", "pump_on_s 0"), "off"); },
                 "a pump on-time of zero fails");
    check_throws([&] { parse_noise(replaced(text, "ref_time_s 1e-12", "ref_time_s 1ps"), "unit"); },
                 "a unit on a value fails");
    check_throws([&] { parse_noise(replaced(text, "freq_hz v2_per_hz\n1e3 1.65e-15", "hz v2\n1e3 1.65e-15"), "header"); },
                 "a table with the wrong columns fails");

    // a table that starts above 10 kHz or stops below 25 MHz cannot be integrated
    Parameters p = read_parameters(cases + "/nominal.txt");
    LoopPoint loop;
    loop.filter = p.filter;
    loop.icp = 36e-6;
    loop.kvco = 389e6;
    loop.ratio = 16;
    loop.fref = p.fref;
    NoiseSources narrow = parse_noise(replaced(text, "1e3 1.65e-15\n1e4 1.55e-15\n", ""), "narrow");
    check_throws([&] { estimate_jitter(narrow, loop); }, "a bias table from 100 kHz fails the estimate");
    NoiseSources short_pump = parse_noise(replaced(text, "1e8 1e-24\n", ""), "short");
    check_throws([&] { estimate_jitter(short_pump, loop); }, "a pump table to 10 MHz fails the estimate");
    check(estimate_jitter(n, loop).total_seconds() > 0.0, "the nominal noise file integrates");
}

// The command on the test files

void test_command()
{
    std::string spectrum = work + "/spectrum.txt";
    Result result = run("jitter " + cases + "/nominal.txt " + cases + "/noise_nominal.txt --spectrum " + spectrum);
    double total = figure(result, "jitter_ps");
    check(result.status == 0 && total > 0.0, "jitter on the nominal files", "status " + std::to_string(result.status));
    check(result.out.find("# jitter is an estimate: ") != std::string::npos, "the output says it is an estimate");

    double sum = 0.0;
    for (const char* name : {"jitter_ring_ps", "jitter_bias_ps", "jitter_vctrl_ps", "jitter_pump_ps",
                             "jitter_reference_ps", "jitter_buffer_ps"})
        sum += std::pow(figure(result, name), 2);
    check_relative(total, std::sqrt(sum), 1e-4, "jitter_ps is the rss of its sources");

    // every band's curve is 210 MHz/V, and the worst point's buffer term is 1 ps x sqrt(2 x 25 MHz / f)
    int ratio = static_cast<int>(figure(result, "jitter_worst_n"));
    int band = static_cast<int>(figure(result, "jitter_worst_band"));
    check(ratio >= 12 && ratio <= 16 && band >= 0 && band <= 7, "worst point named",
          "n " + std::to_string(ratio) + " band " + std::to_string(band));
    check_relative(figure(result, "jitter_buffer_ps"), std::sqrt(2 * (jitter_high - jitter_low) / (ratio * 50e6)), 1e-4,
                   "buffer term at the worst point");
    check_relative(figure(result, "curve_kvco_mhz_per_v"), 210.0, 1e-6, "curve Kvco at ring_hz");
    check_relative(figure(result, "vctrl_gain_mhz_per_v"), 230.0, 1e-6, "vctrl gain printed beside it");
    check(std::isfinite(figure(result, "ring_bias_margin_db")), "ring figure printed");

    // the spectrum file: its total column is the power sum of the sources
    std::ifstream in(spectrum);
    std::string line, header;
    std::vector<std::vector<double>> rows;
    while (std::getline(in, line)) {
        if (line.empty() || line[0] == '#')
            continue;
        if (header.empty()) {
            header = line;
            continue;
        }
        std::istringstream words(line);
        std::vector<double> row;
        double value;
        while (words >> value)
            row.push_back(value);
        rows.push_back(row);
    }
    check(header == "offset_hz ring bias vctrl pump reference buffer total", "spectrum columns", header);
    bool sums = !rows.empty();
    for (const auto& row : rows) {
        if (row.size() != 8) {
            sums = false;
            break;
        }
        double power = 0.0;
        for (int k = 1; k <= 6; ++k)
            power += std::pow(10.0, row[k] / 10);
        sums = sums && std::fabs(10 * std::log10(power) - row[7]) < 1e-3;
    }
    check(sums && std::fabs(rows.front()[0] - 1e4) < 1e-3 && std::fabs(rows.back()[0] - 25e6) < 1,
          "spectrum from 10 kHz to 25 MHz, total the power sum", std::to_string(rows.size()) + " rows");

    Result garbled = run("jitter " + cases + "/nominal.txt " + cases + "/noise_garbled.txt");
    check(garbled.status == 1 && std::isnan(figure(garbled, "jitter_ps")), "garbled noise file: exit 1, no figure");
    Result missing = run("jitter " + cases + "/nominal.txt " + work + "/no_such_noise.txt");
    check(missing.status == 1 && std::isnan(figure(missing, "jitter_ps")), "missing noise file: exit 1, no figure");
    std::string text = slurp(cases + "/noise_nominal.txt");
    write(work + "/noise_narrow.txt", replaced(text, "1e3 1.65e-15\n1e4 1.55e-15\n", ""));
    Result narrow = run("jitter " + cases + "/nominal.txt " + work + "/noise_narrow.txt");
    check(narrow.status == 1 && std::isnan(figure(narrow, "jitter_ps")), "a table short of 10 kHz: exit 1, no figure");
    write(work + "/noise_off.txt", replaced(text, "ring_hz 800e6", "ring_hz 1.2e9"));
    Result off = run("jitter " + cases + "/nominal.txt " + work + "/noise_off.txt");
    check(off.status == 1 && std::isnan(figure(off, "jitter_ps")), "ring_hz that no band holds: exit 1, no figure");
    Result alone = run("jitter " + cases + "/nominal.txt");
    check(alone.status == 2, "jitter without a noise file is a usage error");
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::fprintf(stderr, "usage: test_noise BIN CASES_DIR WORK_DIR\n");
        return 2;
    }
    binary = argv[1];
    cases = argv[2];
    work = argv[3];

    try {
        test_integral();
        test_vco_noise_in_type_two();
        test_reference_and_pump();
        test_scaling();
        test_worst();
        test_reader();
        test_command();
    } catch (const std::exception& error) {
        std::printf("FAIL unexpected error: %s\n", error.what());
        ++failed;
    }

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
