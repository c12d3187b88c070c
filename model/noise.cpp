#include "noise.hpp"
#include "text_lines.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <set>
#include <sstream>

namespace labon {

Spectrum::Spectrum(std::string name, std::vector<double> frequencies, std::vector<double> values)
    : name_(std::move(name)), frequencies_(std::move(frequencies)), values_(std::move(values))
{
    if (frequencies_.size() < 2 || frequencies_.size() != values_.size())
        throw ModelError(name_ + " needs at least two points");
    for (std::size_t k = 0; k < frequencies_.size(); ++k) {
        if (!(frequencies_[k] > 0.0))
            throw ModelError(name_ + " has a frequency that is not positive");
        if (k > 0 && !(frequencies_[k] > frequencies_[k - 1]))
            throw ModelError(name_ + " frequencies must rise");
        if (!(values_[k] >= 0.0))
            throw ModelError(name_ + " has a negative PSD");
    }
}

double Spectrum::at(double frequency) const
{
    // a hair of slack so the integration's end points land inside a table that ends on them
    const double slack = 1e-9;
    if (frequencies_.empty())
        throw ModelError("an empty spectrum was asked for a value");
    if (!(frequency >= low() * (1 - slack) && frequency <= high() * (1 + slack))) {
        std::ostringstream what;
        what << name_ << " spans " << low() << " to " << high() << " Hz, not " << frequency << " Hz";
        throw ModelError(what.str());
    }
    std::size_t k = std::upper_bound(frequencies_.begin(), frequencies_.end(), frequency) - frequencies_.begin();
    k = std::clamp<std::size_t>(k, 1, frequencies_.size() - 1);
    double f0 = frequencies_[k - 1], f1 = frequencies_[k];
    double v0 = values_[k - 1], v1 = values_[k];

    // log-log between positive points; a zero end falls back to a straight line
    if (v0 > 0.0 && v1 > 0.0) {
        double slope = std::log(v1 / v0) / std::log(f1 / f0);
        return v0 * std::pow(frequency / f0, slope);
    }
    return v0 + (v1 - v0) * (frequency - f0) / (f1 - f0);
}

namespace {

using Lines = TextLines;

bool is_kind(const std::string& word)
{
    if (word.empty() || !std::isalpha(static_cast<unsigned char>(word[0])))
        return false;
    return std::all_of(word.begin(), word.end(),
                       [](char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; });
}

// A table's rows as words; the first column of the ring tables is a node kind, not a number
struct Table {
    std::vector<std::string> columns;
    bool kinded = false;
    std::function<void(std::size_t, const std::string&, const std::vector<double>&)> row;
    bool seen = false;
};

struct Columns {
    std::vector<double> frequencies;
    std::vector<double> values;
};

}  // namespace

NoiseSources parse_noise(const std::string& text, const std::string& name)
{
    Lines reader(text, name);
    NoiseSources n;

    std::map<std::string, double*> scalars = {
        {"ring_hz", &n.ring_frequency},
        {"bias_gain_hz_per_v", &n.bias_gain},
        {"vctrl_gain_hz_per_v", &n.vctrl_gain},
        {"pump_on_s", &n.pump_on},
        {"ref_time_s", &n.reference_time},
        {"pfd_time_s", &n.detector_time},
        {"divider_time_s", &n.divider_time},
        {"out_time_s", &n.output_time},
    };
    std::set<std::string> given;

    struct NodeRow {
        int count;
        double q_max, gamma_rms, gamma_dc;
    };
    std::map<std::string, NodeRow> nodes;
    std::map<std::string, Columns> white, flicker;
    Columns bias, vctrl, pump;

    auto two_columns = [&](Columns& into) {
        return [&into](std::size_t, const std::string&, const std::vector<double>& v) {
            into.frequencies.push_back(v[0]);
            into.values.push_back(v[1]);
        };
    };

    std::map<std::string, Table> tables;
    tables["ring_node"] = {{"kind", "count", "q_max_c", "gamma_rms", "gamma_dc"}, true,
                           [&](std::size_t line, const std::string& kind, const std::vector<double>& v) {
                               if (nodes.count(kind))
                                   reader.fail(line, "node kind '" + kind + "' given twice");
                               if (!(v[0] >= 1.0) || v[0] != std::floor(v[0]) || v[0] > 1e6)
                                   reader.fail(line, "count must be a whole number of at least 1");
                               if (!(v[1] > 0.0))
                                   reader.fail(line, "q_max_c must be positive");
                               if (!(v[2] >= 0.0))
                                   reader.fail(line, "gamma_rms must not be negative");
                               nodes[kind] = {static_cast<int>(v[0]), v[1], v[2], v[3]};
                           }};
    tables["ring_current"] = {{"kind", "freq_hz", "white_a2_per_hz", "flicker_a2_per_hz"}, true,
                              [&](std::size_t, const std::string& kind, const std::vector<double>& v) {
                                  white[kind].frequencies.push_back(v[0]);
                                  white[kind].values.push_back(v[1]);
                                  flicker[kind].frequencies.push_back(v[0]);
                                  flicker[kind].values.push_back(v[2]);
                              }};
    tables["bias_voltage"] = {{"freq_hz", "v2_per_hz"}, false, two_columns(bias)};
    tables["vctrl_voltage"] = {{"freq_hz", "v2_per_hz"}, false, two_columns(vctrl)};
    tables["pump_current"] = {{"freq_hz", "a2_per_hz"}, false, two_columns(pump)};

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
                                       " entries");
                std::string kind;
                std::size_t first = 0;
                if (table.kinded) {
                    kind = row[0];
                    if (!is_kind(kind))
                        reader.fail(j, "'" + kind + "' is not a node kind (a word that starts with a letter)");
                    first = 1;
                }
                std::vector<double> values;
                for (std::size_t k = first; k < row.size(); ++k)
                    values.push_back(reader.number(j, row[k]));
                table.row(j, kind, values);
            }
            if (j == lines.size())
                reader.fail(i, "table " + words[1] + " has no 'end'");
            i = j;
            continue;
        }

        auto found = scalars.find(words[0]);
        if (found == scalars.end())
            reader.fail(i, "unknown entry '" + words[0] + "'");
        if (words.size() != 2)
            reader.fail(i, "'" + words[0] + "' needs exactly one value");
        if (given.count(words[0]))
            reader.fail(i, "'" + words[0] + "' given twice");
        given.insert(words[0]);
        *found->second = reader.number(i, words[1]);
    }

    for (const auto& [key, target] : scalars)
        if (!given.count(key))
            reader.fail("missing entry '" + key + "'");
    for (const auto& [key, table] : tables)
        if (!table.seen)
            reader.fail("missing table '" + key + "'");

    // physical sense
    if (!(n.ring_frequency > 0.0))
        reader.fail("ring_hz must be positive");
    if (!(n.pump_on > 0.0))
        reader.fail("pump_on_s must be positive");
    // a tail gate line can move the ring either way, so only a zero gain is refused
    if (n.bias_gain == 0.0)
        reader.fail("bias_gain_hz_per_v must not be zero");
    if (n.vctrl_gain == 0.0)
        reader.fail("vctrl_gain_hz_per_v must not be zero");
    for (const char* key : {"ref_time_s", "pfd_time_s", "divider_time_s", "out_time_s"})
        if (*scalars[key] < 0.0)
            reader.fail(std::string(key) + " must not be negative");

    if (nodes.empty())
        reader.fail("table ring_node has no rows");
    for (const auto& [kind, columns] : white)
        if (!nodes.count(kind))
            reader.fail("ring_current has node kind '" + kind + "', which ring_node does not list");
    const std::vector<double>* shared = nullptr;
    for (const auto& [kind, row] : nodes) {
        if (!white.count(kind))
            reader.fail("ring_current has no rows for node kind '" + kind + "'");
        RingNode node;
        node.count = row.count;
        node.q_max = row.q_max;
        node.gamma_rms = row.gamma_rms;
        node.gamma_dc = row.gamma_dc;
        node.white = Spectrum(name + ": ring_current " + kind + " white", white[kind].frequencies,
                              white[kind].values);
        node.flicker = Spectrum(name + ": ring_current " + kind + " flicker", flicker[kind].frequencies,
                                flicker[kind].values);
        if (shared && *shared != white[kind].frequencies)
            reader.fail("ring_current must give every node kind the same frequencies");
        shared = &white[kind].frequencies;
        n.ring[kind] = node;
    }
    n.bias_voltage = Spectrum(name + ": bias_voltage", bias.frequencies, bias.values);
    n.vctrl_voltage = Spectrum(name + ": vctrl_voltage", vctrl.frequencies, vctrl.values);
    n.pump_current = Spectrum(name + ": pump_current", pump.frequencies, pump.values);
    return n;
}

NoiseSources read_noise(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw ModelError(path + ": cannot read the noise file");
    std::stringstream text;
    text << in.rdbuf();
    return parse_noise(text.str(), path);
}

}  // namespace labon
