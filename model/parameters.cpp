#include "parameters.hpp"
#include "text_lines.hpp"

#include <algorithm>
#include <cmath>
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

}  // namespace

Parameters parse_parameters(const std::string& text, const std::string& name)
{
    Reader reader(text, name);
    Parameters p;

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
                            "hold_ohm"})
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
