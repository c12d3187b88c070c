#include "parameters.hpp"
#include "text_lines.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <set>
#include <sstream>

namespace labon {

namespace {

constexpr int bands = 8;
constexpr int codes = 8;
constexpr int lowest_ratio = 12;
constexpr int highest_ratio = 16;

// The detector table's spacing: fine near zero skew, where the charge bends, coarse beyond.
// A step counts as near zero when more than 5 ps of it lies inside +-60 ps, because the deck's
// measured skews land a little off their nominal grid.
constexpr double detector_reach = 250e-12;
constexpr double detector_near = 60e-12;
constexpr double detector_near_step = 15e-12;
constexpr double detector_far_step = 110e-12;
constexpr double detector_overlap_allowance = 5e-12;
constexpr double offset_skew_limit = 30e-12;
constexpr int offset_vcp_least = 3;

using Reader = TextLines;

int index_in(const Reader& reader, std::size_t line, double value, int low, int high, const std::string& what)
{
    if (!(value >= low && value <= high) || value != std::floor(value))
        reader.fail(line, what + " must be a whole number from " + std::to_string(low) + " to " + std::to_string(high));
    return static_cast<int>(value);
}

struct Table {
    std::vector<std::string> columns;
    std::function<void(std::size_t, const std::vector<double>&)> row;
    bool seen = false;
};

void check_positive(const Reader& reader, const std::string& what, double value)
{
    if (!(value > 0.0))
        reader.fail(what + " must be positive");
}

std::string picoseconds(double seconds)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.1f ps", seconds * 1e12);
    return text;
}

std::string volts(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.3g V", value);
    return text;
}

void check_detector(const Reader& reader, const Parameters& p)
{
    const auto& rows = p.detector;
    if (rows.size() < 2)
        reader.fail("table detector needs rows on both sides of zero skew");
    for (std::size_t k = 1; k < rows.size(); ++k)
        if (!(rows[k].skew > rows[k - 1].skew))
            reader.fail("detector rows must rise strictly in skew (" + picoseconds(rows[k].skew) + " follows " +
                        picoseconds(rows[k - 1].skew) + ")");
    if (!(rows.front().skew <= -detector_reach && rows.back().skew >= detector_reach))
        reader.fail("table detector must reach -250 ps and +250 ps, it spans " + picoseconds(rows.front().skew) +
                    " to " + picoseconds(rows.back().skew));

    for (std::size_t k = 1; k < rows.size(); ++k) {
        double low = rows[k - 1].skew;
        double high = rows[k].skew;
        double inside = std::min(high, detector_near) - std::max(low, -detector_near);
        double limit = inside > detector_overlap_allowance ? detector_near_step : detector_far_step;
        if (high - low > limit)
            reader.fail("table detector steps " + picoseconds(high - low) + " from " + picoseconds(low) + " to " +
                        picoseconds(high) + ", over its " + picoseconds(limit) + " limit there");
    }

    for (std::size_t k = 1; k < rows.size(); ++k)
        if (!(rows[k].charge > rows[k - 1].charge))
            reader.fail("detector charge must rise with skew, it falls from " + picoseconds(rows[k - 1].skew) +
                        " to " + picoseconds(rows[k].skew));
    if (!(rows.front().charge < 0.0 && rows.back().charge > 0.0))
        reader.fail("detector charge must be negative at the most negative skew and positive at the most positive");

    const auto& offsets = p.detector_offset;
    std::set<double> levels;
    for (std::size_t k = 0; k < offsets.size(); ++k) {
        if (!(offsets[k].vcp > 0.0))
            reader.fail("detector_offset vcp must be positive");
        if (k > 0 && offsets[k].vcp < offsets[k - 1].vcp)
            reader.fail("detector_offset rows must rise in vcp");
        if (!(std::fabs(offsets[k].skew) < offset_skew_limit))
            reader.fail("detector_offset row at " + volts(offsets[k].vcp) + " has a skew of " +
                        picoseconds(offsets[k].skew) + ", outside +-30 ps");
        levels.insert(offsets[k].vcp);
    }
    if (static_cast<int>(levels.size()) < offset_vcp_least)
        reader.fail("detector_offset needs rows at three or more vcp, it has " + std::to_string(levels.size()));
}

}  // namespace

Parameters parse_parameters(const std::string& text, const std::string& name)
{
    Reader reader(text, name);
    Parameters p;
    double detector_code = 0.0;

    std::map<std::string, double*> scalars = {
        {"fref_hz", &p.fref},
        {"window_low_v", &p.window_low},
        {"window_high_v", &p.window_high},
        {"c1_f", &p.filter.c1},
        {"r2_ohm", &p.filter.r2},
        {"c2_f", &p.filter.c2},
        {"r3_ohm", &p.filter.r3},
        {"c3_f", &p.filter.c3},
        {"pfd_reset_s", &p.pfd_reset},
        {"pfd_ref_delay_s", &p.pfd_ref_delay},
        {"pfd_fb_delay_s", &p.pfd_fb_delay},
        {"pfd_window_s", &p.pfd_window},
        {"divider_delay_s", &p.divider_delay},
        {"hold_ohm", &p.hold_resistance},
        {"detector_code", &detector_code},
        {"detector_vcp_v", &p.detector_vcp},
        {"detector_icp_a", &p.detector_icp},
    };
    std::set<std::string> given;

    std::map<std::string, Table> tables;
    tables["tuning"] = {{"band", "vctrl_v", "freq_hz"}, [&](std::size_t line, const std::vector<double>& v) {
                            int band = index_in(reader, line, v[0], 0, bands - 1, "band");
                            p.tuning[band].push_back({v[1], v[2]});
                        }};
    tables["pump"] = {{"code", "vcp_v", "up_a", "down_a"}, [&](std::size_t line, const std::vector<double>& v) {
                          int code = index_in(reader, line, v[0], 0, codes - 1, "code");
                          p.pump[code].push_back({v[1], v[2], v[3]});
                      }};
    std::map<int, double> holds;
    tables["hold"] = {{"level", "vcp_v"}, [&](std::size_t line, const std::vector<double>& v) {
                          int level = index_in(reader, line, v[0], 0, hold_codes - 1, "level");
                          if (holds.count(level))
                              reader.fail(line, "level " + std::to_string(level) + " given twice");
                          holds[level] = v[1];
                      }};
    tables["divider_first"] = {{"n", "ck_periods"}, [&](std::size_t line, const std::vector<double>& v) {
                                   int ratio = index_in(reader, line, v[0], lowest_ratio, highest_ratio, "n");
                                   if (p.divider_first.count(ratio))
                                       reader.fail(line, "n " + std::to_string(ratio) + " given twice");
                                   p.divider_first[ratio] = v[1];
                               }};
    tables["detector"] = {{"skew_s", "charge_c"}, [&](std::size_t, const std::vector<double>& v) {
                              p.detector.push_back({v[0], v[1]});
                          }};
    tables["detector_offset"] = {{"vcp_v", "skew_s", "charge_c"}, [&](std::size_t, const std::vector<double>& v) {
                                     p.detector_offset.push_back({v[0], v[1], v[2]});
                                 }};

    const auto& lines = reader.lines();
    for (std::size_t i = 0; i < lines.size(); ++i) {
        const auto& words = lines[i];
        if (words.empty())
            continue;

        if (words[0] == "table") {
            if (words.size() < 2 || !tables.count(words[1]))
                reader.fail(i, "unknown table");
            Table& table = tables[words[1]];
            if (table.seen)
                reader.fail(i, "table " + words[1] + " given twice");
            table.seen = true;
            std::vector<std::string> header(words.begin() + 2, words.end());
            if (header != table.columns) {
                std::string expected;
                for (const auto& column : table.columns)
                    expected += " " + column;
                reader.fail(i, "table " + words[1] + " needs the columns" + expected);
            }
            std::size_t j = i + 1;
            for (; j < lines.size(); ++j) {
                const auto& row = lines[j];
                if (row.empty())
                    continue;
                if (row.size() == 1 && row[0] == "end")
                    break;
                if (row.size() != table.columns.size())
                    reader.fail(j, "row of table " + words[1] + " needs " + std::to_string(table.columns.size()) +
                                       " numbers");
                std::vector<double> values;
                for (const auto& word : row)
                    values.push_back(reader.number(j, word));
                table.row(j, values);
            }
            if (j == lines.size())
                reader.fail(i, "table " + words[1] + " has no 'end'");
            i = j;
            continue;
        }

        auto found = scalars.find(words[0]);
        if (found == scalars.end())
            reader.fail(i, "unknown parameter '" + words[0] + "'");
        if (words.size() != 2)
            reader.fail(i, "'" + words[0] + "' needs exactly one value");
        if (given.count(words[0]))
            reader.fail(i, "'" + words[0] + "' given twice");
        given.insert(words[0]);
        *found->second = reader.number(i, words[1]);
    }

    for (const auto& [key, target] : scalars)
        if (!given.count(key))
            reader.fail("missing parameter '" + key + "'");
    for (const auto& [key, table] : tables)
        if (!table.seen)
            reader.fail("missing table '" + key + "'");

    // physical sense
    for (const char* key : {"fref_hz", "c1_f", "r2_ohm", "c2_f", "r3_ohm", "c3_f", "pfd_reset_s", "pfd_window_s",
                            "hold_ohm", "detector_vcp_v", "detector_icp_a"})
        check_positive(reader, key, *scalars[key]);
    for (const char* key : {"pfd_ref_delay_s", "pfd_fb_delay_s", "divider_delay_s"})
        if (*scalars[key] < 0.0)
            reader.fail(std::string(key) + " must not be negative");
    if (!(p.window_low > 0.0 && p.window_high > p.window_low))
        reader.fail("the control window must have 0 < window_low_v < window_high_v");
    for (int level = 0; level < hold_codes; ++level) {
        if (!holds.count(level))
            reader.fail("hold has no row for level " + std::to_string(level));
        if (!(holds[level] > 0.0))
            reader.fail("hold level " + std::to_string(level) + " must be positive");
        if (level > 0 && !(holds[level] > holds[level - 1]))
            reader.fail("hold levels must rise with the level");
        p.hold_levels.push_back(holds[level]);
    }
    p.hold_mid = p.hold_levels[hold_mid_code];

    for (int band = 0; band < bands; ++band) {
        auto& curve = p.tuning[band];
        if (curve.size() < 2)
            reader.fail("band " + std::to_string(band) + " needs at least two tuning points");
        for (std::size_t k = 0; k < curve.size(); ++k) {
            if (!(curve[k].frequency > 0.0))
                reader.fail("band " + std::to_string(band) + " has a frequency that is not positive");
            if (k > 0 && !(curve[k].vctrl > curve[k - 1].vctrl))
                reader.fail("band " + std::to_string(band) + " tuning points must rise in vctrl");
        }
    }
    for (int code = 0; code < codes; ++code) {
        auto& curve = p.pump[code];
        if (curve.size() < 2)
            reader.fail("code " + std::to_string(code) + " needs at least two pump points");
        for (std::size_t k = 0; k < curve.size(); ++k) {
            if (!(curve[k].up > 0.0) || !(curve[k].down > 0.0))
                reader.fail("code " + std::to_string(code) + " has a pump current that is not positive");
            if (k > 0 && !(curve[k].vcp > curve[k - 1].vcp))
                reader.fail("code " + std::to_string(code) + " pump points must rise in vcp");
        }
    }
    for (int ratio = lowest_ratio; ratio <= highest_ratio; ++ratio)
        if (!p.divider_first.count(ratio))
            reader.fail("divider_first has no row for n " + std::to_string(ratio));

    if (!(detector_code >= 0 && detector_code <= codes - 1) || detector_code != std::floor(detector_code))
        reader.fail("detector_code must be a whole number from 0 to " + std::to_string(codes - 1));
    p.detector_code = static_cast<int>(detector_code);
    check_detector(reader, p);
    return p;
}

double Parameters::tie_level(int hsel) const
{
    if (hsel < 0 || hold_levels.empty())
        throw ModelError("no tie level for hsel " + std::to_string(hsel));
    return hold_levels[std::min<std::size_t>(static_cast<std::size_t>(hsel), hold_levels.size() - 1)];
}

Parameters read_parameters(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw ModelError(path + ": cannot read the parameter file");
    std::stringstream text;
    text << in.rdbuf();
    return parse_parameters(text.str(), path);
}

}  // namespace labon
