#include "command_line.hpp"
#include "figures.hpp"
#include "waveform.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <set>
#include <string>
#include <vector>

using namespace labon;

namespace {

const char* usage_text =
    "usage:\n"
    "  labon_measure lock FILE --ref COL --fb COL (--vco COL | --vco-phase COL) --n N --vth V\n"
    "                [--window 0.5e-9] [--hyst V] [--edge rising|falling] [--phase-out FILE2]\n"
    "  labon_measure power FILE --current COL --vdd V --from T0 --to T1\n"
    "  labon_measure locked-power FILE --current COL --vdd V --ref COL --fb COL --vco COL --n N\n"
    "                --vth V --fref F --cycles K [--tolerance 1e-3] [--window 0.5e-9]\n"
    "  labon_measure freq FILE --sig COL (--vth V | --diff COL2) [--from T0] [--to T1]\n"
    "                [--hyst V] [--edge rising|falling]\n"
    "  labon_measure spur FILE --sig COL --fref F --kvco HZ_PER_V --from T0 --to T1\n"
    "  labon_measure kick FILE --sig COL --phase PHASE_FILE [--least 20e-12] [--lead 0.5e-9] [--lag 1e-9]\n"
    "  labon_measure charge FILE --vcp COL --c2top COL --vctrl COL --c1 F --c2 F --c3 F --phase PHASE_FILE\n"
    "  labon_measure preset TABLE --target MHZ [--vmid V]\n"
    "FILE is ngspice wrdata output written with wr_singlescale and wr_vecnames.\n"
    "Figures go to stdout as 'name = value' lines. Exit status 1 means a figure could\n"
    "not be measured, 2 a command line error.\n";

// --edge, rising unless given
Direction edge_of(const Options& options)
{
    std::string word = options.has("edge") ? options.text("edge") : "rising";
    if (word == "rising")
        return Direction::rising;
    if (word == "falling")
        return Direction::falling;
    throw UsageError("--edge must be rising or falling, got '" + word + "'");
}

int count_of(const Options& options, const std::string& name)
{
    return options.whole(name, 1, 1000000);
}

void print(const char* name, double value)
{
    std::printf("%s = %.6g\n", name, value);
}

std::vector<double> edges_of(const Signal& signal, const std::string& column, double threshold,
                             const Options& options, std::size_t needed)
{
    std::vector<double> edges = crossings(signal, threshold, edge_of(options), options.number("hyst", 0.0));
    if (edges.size() < needed) {
        char message[256];
        std::snprintf(message, sizeof message, "%s has %zu %s crossings of %g V, %zu needed", column.c_str(),
                      edges.size(), edge_of(options) == Direction::rising ? "rising" : "falling", threshold,
                      needed);
        throw MeasureError(message);
    }
    return edges;
}

int run_lock(const Options& options)
{
    std::string ref = options.text("ref");
    std::string fb = options.text("fb");
    bool phase_column = options.has("vco-phase");
    if (phase_column == options.has("vco"))
        throw UsageError("lock needs exactly one of --vco and --vco-phase");
    std::string vco = options.text(phase_column ? "vco-phase" : "vco");
    int ratio = count_of(options, "n");
    double vth = options.number("vth");
    double window = options.number("window", 0.5e-9);
    if (!(window > 0.0))
        throw UsageError("--window must be positive");

    std::vector<Signal> signals = read_wrdata(options.file(), {ref, fb, vco});
    std::vector<double> ref_edges = edges_of(signals[0], ref, vth, options, 2);
    std::vector<double> fb_edges = edges_of(signals[1], fb, vth, options, 2);
    std::vector<double> vco_edges = phase_column ? whole_cycles(signals[2]) : edges_of(signals[2], vco, vth, options, 2);
    if (vco_edges.size() < 2)
        throw MeasureError(vco + " passes fewer than two whole cycles");

    LockResult lock = measure_lock(ref_edges, fb_edges, vco_edges, ratio, window, signals[0].time.back());

    if (options.has("phase-out")) {
        std::string path = options.text("phase-out");
        std::FILE* out = std::fopen(path.c_str(), "w");
        if (!out)
            throw MeasureError(path + ": cannot write");
        for (const PhasePoint& point : lock.phase)
            std::fprintf(out, "%.12e %.12e\n", point.reference, point.error);
        if (std::fclose(out) != 0)
            throw MeasureError(path + ": write failed");
    }

    std::printf("locked_cycles = %d\n", lock.locked_cycles);
    print("phase_err_last_ps", lock.last_phase_error * 1e12);
    if (lock.locked_cycles > 0)
        print("locked_from_us", lock.locked_from * 1e6);
    if (lock.static_phase) {
        const StaticPhase& phase = *lock.static_phase;
        print("static_phase_ps", phase.value * 1e12);
        print("static_phase_window_move_ps", phase.window_move * 1e12);
        std::printf("static_phase_fitted = %d\n", phase.fitted ? 1 : 0);
        if (phase.fitted) {
            print("static_phase_fit_tau_ns", phase.fit_tau * 1e9);
            print("static_phase_fit_rms_ps", phase.fit_rms * 1e12);
        }
    } else {
        std::fprintf(stderr,
                     "labon_measure: the locked tail is shorter than %d cycles, or still moves and no "
                     "exponential fits it, so static_phase_ps is not printed\n",
                     static_cycles);
    }
    return 0;
}

int run_power(const Options& options)
{
    std::string column = options.text("current");
    double vdd = options.number("vdd");
    double from = options.number("from");
    double to = options.number("to");

    std::vector<Signal> signals = read_wrdata(options.file(), {column});
    print("power_mw", mean_power(signals[0], vdd, from, to) * 1e3);
    return 0;
}

int run_locked_power(const Options& options)
{
    std::string current = options.text("current");
    std::string ref = options.text("ref");
    std::string fb = options.text("fb");
    std::string vco = options.text("vco");
    int ratio = count_of(options, "n");
    double vth = options.number("vth");
    double vdd = options.number("vdd");
    double fref = options.number("fref");
    int cycles = count_of(options, "cycles");
    double tolerance = options.number("tolerance", 1e-3);
    double window = options.number("window", 0.5e-9);
    if (!(window > 0.0) || !(tolerance > 0.0) || !(fref > 0.0))
        throw UsageError("--window, --tolerance and --fref must be positive");

    std::vector<Signal> signals = read_wrdata(options.file(), {current, ref, fb, vco});
    std::vector<double> ref_edges = edges_of(signals[1], ref, vth, options, 2);
    std::vector<double> fb_edges = edges_of(signals[2], fb, vth, options, 2);
    std::vector<double> vco_edges = edges_of(signals[3], vco, vth, options, 2);
    LockResult lock = measure_lock(ref_edges, fb_edges, vco_edges, ratio, window, signals[1].time.back());
    LockedPower power = measure_locked_power(signals[0], vdd, lock, vco_edges, ratio, fref, cycles, tolerance);

    print("power_mw", power.power * 1e3);
    print("power_from_us", power.from * 1e6);
    print("power_to_us", power.to * 1e6);
    print("power_vco_mhz", power.frequency * 1e-6);
    std::printf("power_locked_cycles = %d\n", lock.locked_cycles);
    return 0;
}

int run_freq(const Options& options)
{
    std::string column = options.text("sig");
    bool differential = options.has("diff");
    if (differential == options.has("vth"))
        throw UsageError("freq needs exactly one of --vth and --diff");

    std::vector<std::string> columns = {column};
    if (differential)
        columns.push_back(options.text("diff"));
    std::vector<Signal> signals = read_wrdata(options.file(), columns);

    Signal signal = differential ? difference(signals[0], signals[1]) : signals[0];
    double threshold = differential ? 0.0 : options.number("vth");
    double from = options.number("from", signal.time.front());
    double to = options.number("to", signal.time.back());
    require_span(signal, from, to);

    std::string name = differential ? column + " - " + columns[1] : column;
    std::vector<double> edges = edges_of(signal, name, threshold, options, 2);
    print("freq_mhz", mean_frequency(edges, from, to) * 1e-6);
    return 0;
}

int run_spur(const Options& options)
{
    std::string column = options.text("sig");
    double fref = options.number("fref");
    double kvco = options.number("kvco");
    double from = options.number("from");
    double to = options.number("to");

    std::vector<Signal> signals = read_wrdata(options.file(), {column});
    SpurResult spur = measure_spur(signals[0], fref, kvco, from, to);
    print("ripple_mv", spur.ripple * 1e3);
    print("spur_dbc", spur.spur_dbc);
    return 0;
}

int run_kick(const Options& options)
{
    std::string column = options.text("sig");
    std::vector<PhasePoint> phase = read_phase(options.text("phase"));
    std::vector<Signal> signals = read_wrdata(options.file(), {column});
    KickResult kick = measure_kick(signals[0], phase, options.number("least", 20e-12), options.number("lead", 0.5e-9),
                                   options.number("lag", 1e-9));
    std::printf("kick_edges = %d\n", kick.edges);
    std::printf("kick_agreeing = %d\n", kick.agreeing);
    print("kick_agree_share", static_cast<double>(kick.agreeing) / kick.edges);
    print("kick_gain_mv_per_ns", kick.gain * 1e3 * 1e-9);
    return 0;
}

// one "error_s charge_c vcp_v" line a reference edge
int run_charge(const Options& options)
{
    std::vector<std::string> columns = {options.text("vcp"), options.text("c2top"), options.text("vctrl")};
    FilterCapacitors filter;
    filter.c1 = options.number("c1");
    filter.c2 = options.number("c2");
    filter.c3 = options.number("c3");
    std::vector<PhasePoint> phase = read_phase(options.text("phase"));
    std::vector<Signal> signals = read_wrdata(options.file(), columns);

    std::vector<ChargePoint> points = measure_charge(signals[0], signals[1], signals[2], filter, phase);
    for (const ChargePoint& point : points)
        std::printf("%.9e %.9e %.9g\n", point.error, point.charge, point.vcp);
    return 0;
}

int run_preset(const Options& options)
{
    double target = options.number("target");
    Preset preset = choose_preset(read_tuning(options.file()), target, options.number("vmid", 0.85));
    std::printf("band = %d\n", preset.band);
    print("vctrl", preset.vctrl);
    print("kvco_mhz_per_v", preset.kvco);
    print("freq_mhz", target);
    return 0;
}

int dispatch(int argc, char** argv)
{
    std::string command = argv[1];
    if (command == "lock")
        return run_lock(Options(argc, argv, {"ref", "fb", "vco", "vco-phase", "n", "vth", "window", "hyst", "edge",
                                             "phase-out"}));
    if (command == "power")
        return run_power(Options(argc, argv, {"current", "vdd", "from", "to"}));
    if (command == "locked-power")
        return run_locked_power(Options(argc, argv, {"current", "vdd", "ref", "fb", "vco", "n", "vth", "fref",
                                                     "cycles", "tolerance", "window", "hyst", "edge"}));
    if (command == "freq")
        return run_freq(Options(argc, argv, {"sig", "vth", "diff", "from", "to", "hyst", "edge"}));
    if (command == "spur")
        return run_spur(Options(argc, argv, {"sig", "fref", "kvco", "from", "to"}));
    if (command == "kick")
        return run_kick(Options(argc, argv, {"sig", "phase", "least", "lead", "lag"}));
    if (command == "charge")
        return run_charge(Options(argc, argv, {"vcp", "c2top", "vctrl", "c1", "c2", "c3", "phase"}));
    if (command == "preset")
        return run_preset(Options(argc, argv, {"target", "vmid"}));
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
    } catch (const UsageError& error) {
        std::fprintf(stderr, "labon_measure: %s\n%s", error.what(), usage_text);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "labon_measure: error: %s\n", error.what());
        return 1;
    }
}
