#include "detector.hpp"

#include "curves.hpp"
#include "text_lines.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>

namespace labon {

namespace {

constexpr double code_span_least = 15e-12;
constexpr double inloop_span_least = 40e-12;
constexpr std::size_t inloop_rows_least = 4;

std::string slurp(const std::string& path, const char* what)
{
    std::ifstream in(path);
    if (!in)
        throw ModelError(path + ": cannot read the " + what);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

double span(const std::vector<double>& values)
{
    auto [low, high] = std::minmax_element(values.begin(), values.end());
    return *high - *low;
}

}  // namespace

double fitted_slope(const std::vector<double>& x, const std::vector<double>& y)
{
    if (x.size() != y.size() || x.size() < 2)
        throw ModelError("a least-squares slope needs two or more points");
    double mean_x = 0.0, mean_y = 0.0;
    for (std::size_t k = 0; k < x.size(); ++k) {
        mean_x += x[k];
        mean_y += y[k];
    }
    mean_x /= x.size();
    mean_y /= y.size();
    double xy = 0.0, xx = 0.0;
    for (std::size_t k = 0; k < x.size(); ++k) {
        xy += (x[k] - mean_x) * (y[k] - mean_y);
        xx += (x[k] - mean_x) * (x[k] - mean_x);
    }
    if (!(xx > 0.0))
        throw ModelError("a least-squares slope needs two or more distinct points");
    return xy / xx;
}

std::vector<DetectorCycle> parse_detector_cycles(const std::string& text, const std::string& name)
{
    TextLines reader(text, name);
    const std::map<std::string, CheckKind> kinds = {
        {"heldout", CheckKind::heldout}, {"code", CheckKind::code}, {"identical", CheckKind::identical}};
    std::vector<DetectorCycle> cycles;
    const auto& lines = reader.lines();
    for (std::size_t i = 0; i < lines.size(); ++i) {
        const auto& words = lines[i];
        if (words.empty())
            continue;
        if (words.size() != 5)
            reader.fail(i, "a check needs five fields: kind code vcp_v skew_s charge_c");
        auto kind = kinds.find(words[0]);
        if (kind == kinds.end())
            reader.fail(i, "unknown kind '" + words[0] + "' (heldout, code or identical)");
        double code = reader.number(i, words[1]);
        if (!(code >= 0 && code <= 7) || code != std::floor(code))
            reader.fail(i, "code must be a whole number from 0 to 7");
        DetectorCycle cycle;
        cycle.kind = kind->second;
        cycle.code = static_cast<int>(code);
        cycle.vcp = reader.number(i, words[2]);
        cycle.skew = reader.number(i, words[3]);
        cycle.charge = reader.number(i, words[4]);
        if (!(cycle.vcp > 0.0))
            reader.fail(i, "vcp must be positive");
        cycles.push_back(cycle);
    }
    return cycles;
}

std::vector<DetectorCycle> read_detector_cycles(const std::string& path)
{
    return parse_detector_cycles(slurp(path, "detector checks"), path);
}

DetectorFigures check_detector(const Parameters& p, const std::vector<DetectorCycle>& cycles)
{
    DetectorCurve detector(p);
    DetectorFigures figures;
    figures.dc = p.detector_icp;
    figures.root = detector.root(p.detector_vcp);
    figures.slope = detector.slope(p.detector_code, figures.root, p.detector_vcp);
    figures.zero = detector.table_charge(0.0);
    figures.offsets = detector.offsets();

    std::vector<DetectorCycle> heldout, identical;
    std::map<int, std::vector<DetectorCycle>> codes;
    for (const DetectorCycle& cycle : cycles) {
        if (cycle.kind == CheckKind::code) {
            if (cycle.code != 0 && cycle.code != 7)
                throw ModelError("code checks are taken at codes 0 and 7, not " + std::to_string(cycle.code));
            codes[cycle.code].push_back(cycle);
            continue;
        }
        if (cycle.code != p.detector_code)
            throw ModelError("heldout and identical checks must be at the table's code " +
                             std::to_string(p.detector_code) + ", one is at " + std::to_string(cycle.code));
        (cycle.kind == CheckKind::heldout ? heldout : identical).push_back(cycle);
    }

    // heldout skews on both sides of zero
    bool early = false, late = false;
    for (const DetectorCycle& cycle : heldout) {
        early = early || cycle.skew < 0.0;
        late = late || cycle.skew > 0.0;
    }
    if (!early || !late)
        throw ModelError("the heldout checks need cycles at skews on both sides of zero");
    for (std::size_t k = 0; k < heldout.size(); ++k) {
        const DetectorCycle& cycle = heldout[k];
        if (cycle.charge == 0.0)
            throw ModelError("a heldout cycle has no charge, so its relative error means nothing");
        double model = detector.charge(cycle.code, cycle.skew, cycle.vcp);
        double error = std::fabs(model - cycle.charge) / std::fabs(cycle.charge);
        if (k == 0 || error > figures.heldout_error) {
            figures.heldout_error = error;
            figures.at_heldout_error = k;
        }
    }

    // each end code's slope over its own DC current, against the table's over its own
    for (int code : {0, 7}) {
        const auto& rows = codes[code];
        std::vector<double> skews, charges, table;
        double vcp = 0.0;
        for (const DetectorCycle& cycle : rows) {
            skews.push_back(cycle.skew);
            charges.push_back(cycle.charge);
            table.push_back(detector.table_charge(cycle.skew));
            vcp += cycle.vcp;
        }
        if (rows.size() < 2 || span(skews) < code_span_least)
            throw ModelError("the code checks need two or more cycles spanning 15 ps at code " + std::to_string(code));
        vcp /= rows.size();
        double current = PumpCurve(p.pump.at(code)).mean(vcp);
        double ratio = fitted_slope(skews, charges) / current;
        double table_ratio = fitted_slope(skews, table) / p.detector_icp;
        (code == 0 ? figures.code0_error : figures.code7_error) = ratio / table_ratio - 1.0;
    }

    // identical edges: the nearest cycles at or below and at or above zero skew
    const DetectorCycle* below = nullptr;
    const DetectorCycle* above = nullptr;
    for (const DetectorCycle& cycle : identical) {
        if (cycle.skew <= 0.0 && (!below || cycle.skew > below->skew))
            below = &cycle;
        if (cycle.skew >= 0.0 && (!above || cycle.skew < above->skew))
            above = &cycle;
    }
    if (identical.size() < 2 || !below || !above)
        throw ModelError("the identical checks need two or more cycles, at skews around zero");
    double at_zero = below->charge;
    if (above->skew > below->skew)
        at_zero += (above->charge - below->charge) * (0.0 - below->skew) / (above->skew - below->skew);
    figures.edge_charge = figures.zero - at_zero;
    return figures;
}

std::vector<InloopCycle> parse_inloop_cycles(const std::string& text, const std::string& name)
{
    TextLines reader(text, name);
    std::vector<InloopCycle> cycles;
    const auto& lines = reader.lines();
    for (std::size_t i = 0; i < lines.size(); ++i) {
        const auto& words = lines[i];
        if (words.empty())
            continue;
        if (words.size() != 3)
            reader.fail(i, "a cycle needs three fields: error_s charge_c vcp_v");
        cycles.push_back({reader.number(i, words[0]), reader.number(i, words[1]), reader.number(i, words[2])});
    }
    return cycles;
}

std::vector<InloopCycle> read_inloop_cycles(const std::string& path)
{
    return parse_inloop_cycles(slurp(path, "in-loop charges"), path);
}

InloopFigures check_inloop(const Parameters& p, const std::vector<InloopCycle>& cycles, int code)
{
    std::vector<double> errors, charges, table;
    DetectorCurve detector(p);
    for (const InloopCycle& cycle : cycles) {
        errors.push_back(cycle.error);
        charges.push_back(cycle.charge);
        table.push_back(detector.charge(code, cycle.error, cycle.vcp));
    }
    if (cycles.size() < inloop_rows_least || span(errors) < inloop_span_least)
        throw ModelError("the in-loop fit needs four or more cycles spanning 40 ps of error, got " +
                         std::to_string(cycles.size()));
    return {fitted_slope(errors, charges), fitted_slope(errors, table)};
}

}  // namespace labon
