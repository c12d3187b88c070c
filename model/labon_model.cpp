#include "analysis.hpp"
#include "command_line.hpp"
#include "curves.hpp"
#include "detector.hpp"
#include "extract.hpp"
#include "jitter.hpp"
#include "lock.hpp"
#include "noise.hpp"
#include "parameters.hpp"
#include "step.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <set>
#include <string>

using namespace labon;

namespace {

const char* usage_text =
    "usage:\n"
    "  labon_model filter MEASUREMENT\n"
    "  labon_model analyse PARAMS\n"
    "  labon_model table PARAMS [PARAMS ...]\n"
    "  labon_model point PARAMS --n N --band B --icp-code C\n"
    "  labon_model step PARAMS --n N --band B --icp-code C --vctrl V --phase FILE [--release 5.1e-9]\n"
    "                  [--offset-ppm PPM]\n"
    "  labon_model lock PARAMS [--phases 8] [--limit 40e-6]\n"
    "  labon_model curve PARAMS --band B --from V0 --to V1 [--points 41]\n"
    "  labon_model jitter PARAMS NOISE [--spectrum FILE]\n"
    "  labon_model detector PARAMS CHECKS\n"
    "  labon_model inloop PARAMS CHARGES --code C\n"
    "PARAMS is the parameter file the model bench writes from its block benches; filter\n"
    "prints that file's filter lines from the measured admittances. NOISE is the noise file\n"
    "of the ring and loop noise decks; --spectrum writes the worst point's output phase\n"
    "noise by source in dBc/Hz. CHECKS holds the detector deck's cycles outside its table,\n"
    "one 'kind code vcp_v skew_s charge_c' line each (kind heldout, code or identical).\n"
    "CHARGES holds the transistor loop's cycles, one 'error_s charge_c vcp_v' line each.\n"
    "Figures go to stdout as 'name = value' lines. Exit status 1 means a figure could\n"
    "not be found, 2 a command line error, 3 a lock run that did not lock.\n";

struct NoLock : std::runtime_error {
    using std::runtime_error::runtime_error;
};

void print(const char* name, double value)
{
    std::printf("%s = %.6g\n", name, value);
}

void print_point(const OperatingPoint& point)
{
    const Candidate& c = point.candidate;
    std::printf("%3d %5d %6d %5d %8.4f %9.1f %8.2f %6.3f %9.3f %8.2f %9.3f %7.2f\n", c.ratio, c.band, c.count,
                point.code, c.vctrl, c.kvco * 1e-6, point.icp * 1e6, point.gain, point.figures.crossover * 1e-6,
                point.figures.phase_margin, point.figures.bandwidth * 1e-6, point.figures.peaking);
}

void print_header()
{
    std::printf("  n  band  count  code  vctrl_v  kvco_mhz  icp_ua   gain    fc_mhz   pm_deg    bw_mhz  peak_db\n");
}

int run_filter(const Options& options)
{
    Filter f = extract_filter(read_filter_measurement(options.file()));
    std::printf("c1_f %.6g\nr2_ohm %.6g\nc2_f %.6g\nr3_ohm %.6g\nc3_f %.6g\n", f.c1, f.r2, f.c2, f.r3, f.c3);
    return 0;
}

int run_analyse(const Options& options)
{
    Parameters p = read_parameters(options.file());
    print("filter_c1_pf", p.filter.c1 * 1e12);
    print("filter_r2_kohm", p.filter.r2 * 1e-3);
    print("filter_c2_pf", p.filter.c2 * 1e12);
    print("filter_r3_kohm", p.filter.r3 * 1e-3);
    print("filter_c3_pf", p.filter.c3 * 1e12);
    print("pfd_reset_ps", p.pfd_reset * 1e12);

    // the code the logic would choose, from its own table where the build has the logic
    bool logic = logic_built();
    std::printf("# pump codes from %s\n", logic ? "labon_icp_table" : "the gain nearest nominal (no logic in this build)");
    std::vector<OperatingPoint> points;
    for (const Candidate& candidate : candidates(p)) {
        int code = logic ? logic_code(candidate.band, candidate.count) : nearest_gain_code(p, candidate);
        points.push_back(operate(p, candidate, code));
    }
    Worst worst = worst_of(points);

    print_header();
    for (const OperatingPoint& point : points)
        print_point(point);
    for (const OperatingPoint& point : points)
        std::printf("static_phase %d %d %d %.3f\n", point.candidate.ratio, point.candidate.band, point.code,
                    point.static_phase * 1e12);
    print("static_phase_max_ps", worst.static_phase_max * 1e12);
    print("bw_min_mhz", worst.bandwidth_min * 1e-6);
    print("bw_max_mhz", worst.bandwidth_max * 1e-6);
    print("pm_min_deg", worst.phase_margin_min);
    return 0;
}

// For each band and count bin, the code whose gain is nearest nominal where that count puts
// the lock point; '-' where that lock point lies outside the window
// One file: the code nearest nominal gain at that corner. Several: the entry for every corner
// at once, the code whose worst gain over the corners lies nearest nominal.
int run_table(int argc, char** argv)
{
    std::vector<Parameters> corners;
    for (int i = 2; i < argc; ++i) {
        std::string word = argv[i];
        if (word.rfind("--", 0) == 0)
            throw UsageError("table takes no options, got " + word);
        corners.push_back(read_parameters(word));
    }
    if (corners.empty())
        throw UsageError("table needs at least one parameter file");
    std::set<int> bands;
    for (const Parameters& p : corners)
        for (const auto& entry : p.tuning)
            bands.insert(entry.first);
    std::printf("# band: codes for counts 28 (and below) to 35 (and above), over %zu parameter file%s\n",
                corners.size(), corners.size() == 1 ? "" : "s");
    for (int band : bands) {
        std::printf("table_band_%d", band);
        for (int count = 28; count <= 35; ++count) {
            // the end bins serve every count beyond them that a band can hold (a count moves 3 %)
            int low = count == 28 ? 16 : count;
            int high = count == 35 ? 48 : count;
            int code = merged_gain_code(corners, band, low, high);
            if (code < 0)
                std::printf(" -");
            else
                std::printf(" %d", code);
        }
        std::printf("\n");
    }
    return 0;
}

int run_point(const Options& options)
{
    Parameters p = read_parameters(options.file());
    int ratio = options.whole("n", lowest_ratio, highest_ratio);
    int band = options.whole("band", 0, 7);
    int code = options.whole("icp-code", 0, 7);
    for (const Candidate& candidate : candidates(p)) {
        if (candidate.ratio != ratio || candidate.band != band)
            continue;
        OperatingPoint point = operate(p, candidate, code);
        print_header();
        print_point(point);
        print("point_vctrl_v", candidate.vctrl);
        print("point_kvco_mhz_per_v", candidate.kvco * 1e-6);
        print("point_icp_ua", point.icp * 1e6);
        print("point_static_phase_ps", point.static_phase * 1e12);
        print("point_fc_mhz", point.figures.crossover * 1e-6);
        print("point_pm_deg", point.figures.phase_margin);
        print("point_bw_mhz", point.figures.bandwidth * 1e-6);
        return 0;
    }
    throw ModelError("band " + std::to_string(band) + " does not hold N = " + std::to_string(ratio) +
                     " inside the control window");
}

int run_step(const Options& options)
{
    Parameters p = read_parameters(options.file());
    StepRun run;
    run.ratio = options.whole("n", lowest_ratio, highest_ratio);
    run.band = options.whole("band", 0, 7);
    run.code = options.whole("icp-code", 0, 7);
    run.vctrl = options.number("vctrl");
    run.release = options.number("release", 5.1e-9);
    if (options.has("offset-ppm"))
        run.offset = options.number("offset-ppm") * 1e-6;
    std::vector<PhaseRecord> transistor = read_phase(options.text("phase"));

    StepComparison comparison = compare_step(p, run, transistor);
    std::printf("# edge  reference_s  transistor_ps  model_ps\n");
    for (std::size_t k = 0; k < transistor.size(); ++k)
        std::printf("# %4zu %.6e %10.1f %10.1f\n", k, transistor[k].reference, transistor[k].error * 1e12,
                    comparison.model[k] * 1e12);
    if (run.offset)
        std::printf("# ring at the preset %+.1f ppm from N fref, against %+.1f ppm on the model's curve\n",
                    *run.offset * 1e6, comparison.curve_offset * 1e6);
    print("step_mismatch_pct", comparison.mismatch_pct);
    std::printf("step_mismatch_edge = %zu\n", comparison.worst_edge);
    return 0;
}

int run_lock(const Options& options)
{
    Parameters p = read_parameters(options.file());
    int phases = options.has("phases") ? options.whole("phases", 1, 64) : 8;
    double limit = options.number("limit", 40e-6);
    LockSummary summary = lock_over_ratios(p, phases, limit);
    for (const LockRun& run : summary.runs) {
        if (run.locked)
            std::printf("# lock n %d phase %d band %d code %d time_us %.3f first_error_ns %.3f\n", run.ratio,
                        run.phase, run.band, run.code, run.time * 1e6, run.first_error * 1e9);
        else
            std::printf("# lock n %d phase %d band %d code %d no lock: %s\n", run.ratio, run.phase, run.band,
                        run.code, run.failure.c_str());
    }

    // A run that never locks has no lock time, so the worst is unknown and nothing is printed
    if (!summary.all_locked)
        throw NoLock("at least one run did not lock, so lock_time_us is not printed");
    print("lock_time_us", summary.worst * 1e6);
    print("close_error_max_ns", summary.first_error_worst * 1e9);
    return 0;
}

// The band's f(vctrl) as the model sees it, as "vctrl_v freq_hz" lines, for a behavioural ring
int run_curve(const Options& options)
{
    Parameters p = read_parameters(options.file());
    int band = options.whole("band", 0, 7);
    double from = options.number("from");
    double to = options.number("to");
    int points = options.has("points") ? options.whole("points", 2, 1000) : 41;
    if (!(to > from))
        throw UsageError("--to must lie above --from");
    auto found = p.tuning.find(band);
    if (found == p.tuning.end())
        throw ModelError("the parameter file has no tuning points for band " + std::to_string(band));
    TuningCurve curve(found->second);
    for (int k = 0; k < points; ++k) {
        double v = from + (to - from) * k / (points - 1);
        std::printf("%.6f %.6e\n", v, curve.frequency(v));
    }
    return 0;
}

// The code the logic would choose, as analyse takes it
int chosen_code(const Parameters& p, const Candidate& candidate)
{
    return logic_built() ? logic_code(candidate.band, candidate.count) : nearest_gain_code(p, candidate);
}

double decibels(double value)
{
    return value > 0.0 ? 10.0 * std::log10(value) : -INFINITY;
}

void write_spectrum(const std::string& path, const NoiseSources& noise, const LoopPoint& loop, int band)
{
    std::FILE* out = std::fopen(path.c_str(), "w");
    if (!out)
        throw ModelError(path + ": cannot write the spectrum file");
    std::fprintf(out, "# output phase noise L = S_phi / 2 in dBc/Hz by source, from labon_model jitter (model)\n");
    std::fprintf(out, "# worst point: n %d band %d, %.6g MHz\n", loop.ratio, band, loop.ratio * loop.fref * 1e-6);
    std::fprintf(out, "offset_hz");
    for (const char* name : source_names)
        std::fprintf(out, " %s", name);
    std::fprintf(out, " total\n");
    for (double offset : offset_grid(jitter_low, jitter_high, jitter_per_decade)) {
        SourceValues s = output_phase(noise, loop, offset);
        double total = 0.0;
        std::fprintf(out, "%.6e", offset);
        for (double value : s) {
            std::fprintf(out, " %.4f", decibels(value / 2));
            total += value;
        }
        std::fprintf(out, " %.4f\n", decibels(total / 2));
    }
    if (std::fclose(out) != 0)
        throw ModelError(path + ": the spectrum file could not be written in full");
}

// The band the search would pick for a frequency (count at vmid nearest 32) and Kvco there
struct Measured {
    int band = -1;
    double vctrl = 0.0;
    double kvco = 0.0;
};

Measured measured_point(const Parameters& p, double frequency)
{
    Measured chosen;
    double distance = 0.0;
    for (const auto& [band, points] : p.tuning) {
        TuningCurve curve(points);
        auto vctrl = curve.solve(frequency, p.window_low, p.window_high);
        if (!vctrl)
            continue;
        std::printf("# band %d holds ring_hz at %.4f V, curve Kvco %.1f MHz/V\n", band, *vctrl,
                    curve.slope(*vctrl) * 1e-6);
        double away = std::fabs(std::log(curve.frequency(p.hold_mid) / frequency));
        if (chosen.band < 0 || away < distance) {
            chosen = {band, *vctrl, curve.slope(*vctrl)};
            distance = away;
        }
    }
    if (chosen.band < 0)
        throw ModelError("no band holds ring_hz inside the control window, so the ring's noise was taken off every lock point");
    return chosen;
}

int run_jitter(int argc, char** argv)
{
    std::vector<std::string> files;
    std::string spectrum;
    for (int i = 2; i < argc; ++i) {
        std::string word = argv[i];
        if (word == "--spectrum") {
            if (!spectrum.empty())
                throw UsageError("option --spectrum given twice");
            if (i + 1 >= argc)
                throw UsageError("option --spectrum needs a value");
            spectrum = argv[++i];
        } else if (word.rfind("--", 0) == 0) {
            throw UsageError("unknown option " + word);
        } else {
            files.push_back(word);
        }
    }
    if (files.size() != 2)
        throw UsageError("jitter needs a parameter file and a noise file");
    Parameters p = read_parameters(files[0]);
    NoiseSources noise = read_noise(files[1]);

    bool logic = logic_built();
    std::printf("# jitter is an estimate: each source's .noise or impulse sensitivity through the linear loop, "
                "never a noiseless transient\n");
    std::printf("# the ring's device noise is moved from ring_hz as f^2 and the bias line's gain as f "
                "(assumptions of the estimate)\n");
    std::printf("# pump codes from %s\n", logic ? "labon_icp_table" : "the gain nearest nominal (no logic in this build)");
    Measured measured = measured_point(p, noise.ring_frequency);
    std::printf("# the search's band for ring_hz: %d at %.4f V\n", measured.band, measured.vctrl);

    std::vector<OperatingPoint> points;
    std::vector<JitterEstimate> estimates;
    std::printf("#   n  band  code   f_mhz  kvco_mhz   ring_ps   bias_ps  vctrl_ps   pump_ps    ref_ps    buf_ps  total_ps\n");
    for (const Candidate& candidate : candidates(p)) {
        OperatingPoint point = operate(p, candidate, chosen_code(p, candidate));
        JitterEstimate estimate = estimate_jitter(noise, loop_at(p, point));
        std::printf("# %3d %5d %5d %7.1f %9.1f", candidate.ratio, candidate.band, point.code,
                    estimate.frequency * 1e-6, candidate.kvco * 1e-6);
        for (int s = 0; s < source_count; ++s)
            std::printf(" %9.3f", estimate.seconds(Source(s)) * 1e12);
        std::printf(" %9.3f\n", estimate.total_seconds() * 1e12);
        points.push_back(point);
        estimates.push_back(estimate);
    }
    std::size_t worst = worst_jitter(estimates);
    double margin = ring_bias_margin_db(noise);
    const JitterEstimate& at = estimates[worst];
    const Candidate& where = points[worst].candidate;
    if (!spectrum.empty())
        write_spectrum(spectrum, noise, loop_at(p, points[worst]), where.band);

    print("vctrl_gain_mhz_per_v", noise.vctrl_gain * 1e-6);
    print("curve_kvco_mhz_per_v", measured.kvco * 1e-6);
    print("jitter_ps", at.total_seconds() * 1e12);
    print("jitter_ring_ps", at.seconds(ring_source) * 1e12);
    print("jitter_bias_ps", at.seconds(bias_source) * 1e12);
    print("jitter_vctrl_ps", at.seconds(vctrl_source) * 1e12);
    print("jitter_pump_ps", at.seconds(pump_source) * 1e12);
    print("jitter_reference_ps", at.seconds(reference_source) * 1e12);
    print("jitter_buffer_ps", at.seconds(buffer_source) * 1e12);
    std::printf("jitter_worst_n = %d\n", where.ratio);
    std::printf("jitter_worst_band = %d\n", where.band);
    print("ring_bias_margin_db", margin);
    return 0;
}

// Two positional files and no options
std::pair<std::string, std::string> two_files(int argc, char** argv, const char* command, const char* second)
{
    std::vector<std::string> files;
    for (int i = 2; i < argc; ++i) {
        std::string word = argv[i];
        if (word.rfind("--", 0) == 0)
            throw UsageError(std::string(command) + " takes no options, got " + word);
        files.push_back(word);
    }
    if (files.size() != 2)
        throw UsageError(std::string(command) + " needs a parameter file and " + second);
    return {files[0], files[1]};
}

int run_detector(int argc, char** argv)
{
    auto [params, checks] = two_files(argc, argv, "detector", "a checks file");
    Parameters p = read_parameters(params);
    DetectorFigures f = check_detector(p, read_detector_cycles(checks));
    print("detector_dc_ua", f.dc * 1e6);
    print("detector_slope_ua", f.slope * 1e6);
    print("detector_ratio", f.slope / f.dc);
    print("detector_root_ps", f.root * 1e12);
    print("detector_zero_fc", f.zero * 1e15);
    for (const auto& [vcp, offset] : f.offsets)
        std::printf("detector_offset_fc_%ldmv = %.6g\n", std::lround(vcp * 1e3), offset * 1e15);
    print("detector_heldout_err_pct", f.heldout_error * 100);
    print("detector_code0_err_pct", f.code0_error * 100);
    print("detector_code7_err_pct", f.code7_error * 100);
    print("edge_charge_fc", f.edge_charge * 1e15);
    return 0;
}

int run_inloop(int argc, char** argv)
{
    std::vector<std::string> files;
    std::string code_text;
    for (int i = 2; i < argc; ++i) {
        std::string word = argv[i];
        if (word == "--code") {
            if (!code_text.empty())
                throw UsageError("option --code given twice");
            if (i + 1 >= argc)
                throw UsageError("option --code needs a value");
            code_text = argv[++i];
        } else if (word.rfind("--", 0) == 0) {
            throw UsageError("unknown option " + word);
        } else {
            files.push_back(word);
        }
    }
    if (files.size() != 2)
        throw UsageError("inloop needs a parameter file and a charges file");
    if (code_text.empty())
        throw UsageError("missing option --code");
    char* end = nullptr;
    double code = std::strtod(code_text.c_str(), &end);
    if (end == code_text.c_str() || *end != '\0' || !(code >= 0 && code <= 7) || code != std::floor(code))
        throw UsageError("--code needs a whole number from 0 to 7, got '" + code_text + "'");

    Parameters p = read_parameters(files[0]);
    InloopFigures f = check_inloop(p, read_inloop_cycles(files[1]), static_cast<int>(code));
    print("inloop_slope_ua", f.slope * 1e6);
    print("table_slope_ua", f.table_slope * 1e6);
    print("inloop_table_ratio", f.slope / f.table_slope);
    return 0;
}

int dispatch(int argc, char** argv)
{
    std::string command = argv[1];
    if (command == "filter")
        return run_filter(Options(argc, argv, {}));
    if (command == "analyse")
        return run_analyse(Options(argc, argv, {}));
    if (command == "table")
        return run_table(argc, argv);
    if (command == "point")
        return run_point(Options(argc, argv, {"n", "band", "icp-code"}));
    if (command == "step")
        return run_step(Options(argc, argv, {"n", "band", "icp-code", "vctrl", "phase", "release", "offset-ppm"}));
    if (command == "lock")
        return run_lock(Options(argc, argv, {"phases", "limit"}));
    if (command == "curve")
        return run_curve(Options(argc, argv, {"band", "from", "to", "points"}));
    if (command == "jitter")
        return run_jitter(argc, argv);
    if (command == "detector")
        return run_detector(argc, argv);
    if (command == "inloop")
        return run_inloop(argc, argv);
    throw UsageError("unknown command '" + command + "'");
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::fputs(usage_text, stderr);
        return 2;
    }
    std::string first = argv[1];
    if (first == "-h" || first == "--help") {
        std::fputs(usage_text, stdout);
        return 0;
    }

    try {
        return dispatch(argc, argv);
    } catch (const NoLock& error) {
        std::fprintf(stderr, "labon_model: no lock: %s\n", error.what());
        return 3;
    } catch (const UsageError& error) {
        std::fprintf(stderr, "labon_model: %s\n%s", error.what(), usage_text);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "labon_model: error: %s\n", error.what());
        return 1;
    }
}
