#include "waveform.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace labon {

namespace {

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::vector<std::string> split(const std::string& line)
{
    std::vector<std::string> words;
    std::istringstream stream(line);
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

std::string where(const std::string& path, long line)
{
    return path + ":" + std::to_string(line) + ": ";
}

double parse_number(const std::string& word, const std::string& path, long line)
{
    char* end = nullptr;
    double number = std::strtod(word.c_str(), &end);
    if (end == word.c_str() || *end != '\0')
        throw MeasureError(where(path, line) + "not a number: '" + word + "'");
    if (!std::isfinite(number))
        throw MeasureError(where(path, line) + "value is not finite: '" + word + "'");
    return number;
}

std::vector<std::size_t> find_columns(const std::vector<std::string>& header,
                                      const std::vector<std::string>& columns,
                                      const std::string& path)
{
    if (header.empty() || lower(header[0]) != "time")
        throw MeasureError(path + ": first column must be 'time' (write with wr_singlescale and wr_vecnames)");

    for (std::size_t i = 1; i < header.size(); ++i)
        if (lower(header[i]) == "time")
            throw MeasureError(path + ": more than one time column (wr_singlescale not set)");

    std::vector<std::size_t> found;
    for (const std::string& name : columns) {
        auto match = std::find_if(header.begin() + 1, header.end(),
                                  [&](const std::string& h) { return lower(h) == lower(name); });
        if (match == header.end())
            throw MeasureError(path + ": no column '" + name + "'");
        found.push_back(static_cast<std::size_t>(match - header.begin()));
    }
    return found;
}

double lerp(double t0, double v0, double t1, double v1, double t)
{
    if (t1 == t0)
        return v1;
    return v0 + (v1 - v0) * (t - t0) / (t1 - t0);
}

}  // namespace

std::vector<Signal> read_wrdata(const std::string& path, const std::vector<std::string>& columns)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError(path + ": cannot open");

    std::string line;
    long line_number = 0;
    std::vector<std::string> header;
    while (header.empty() && std::getline(file, line)) {
        ++line_number;
        header = split(line);
    }
    std::vector<std::size_t> index = find_columns(header, columns, path);

    std::vector<Signal> signals(columns.size());
    double last_time = -HUGE_VAL;
    while (std::getline(file, line)) {
        ++line_number;
        std::vector<std::string> words = split(line);
        if (words.empty())
            continue;
        if (words.size() != header.size())
            throw MeasureError(where(path, line_number) + "expected " + std::to_string(header.size()) +
                               " values, found " + std::to_string(words.size()));

        std::vector<double> row;
        for (const std::string& word : words)
            row.push_back(parse_number(word, path, line_number));

        if (row[0] < last_time)
            throw MeasureError(where(path, line_number) + "time decreases");
        last_time = row[0];

        for (std::size_t c = 0; c < columns.size(); ++c) {
            signals[c].time.push_back(row[0]);
            signals[c].value.push_back(row[index[c]]);
        }
    }

    if (signals.empty() || signals[0].time.size() < 2)
        throw MeasureError(path + ": fewer than two time points");
    return signals;
}

Signal difference(const Signal& plus, const Signal& minus)
{
    if (plus.time != minus.time)
        throw MeasureError("difference of signals on different time points");
    Signal result = plus;
    for (std::size_t i = 0; i < result.value.size(); ++i)
        result.value[i] -= minus.value[i];
    return result;
}

std::vector<double> crossings(const Signal& signal, double threshold, Direction direction,
                              double hysteresis)
{
    if (!(hysteresis >= 0.0))
        throw MeasureError("hysteresis must not be negative");

    // Falling edges are rising edges of the negated signal
    double sign = direction == Direction::rising ? 1.0 : -1.0;
    double level = sign * threshold;
    double rearm = level - hysteresis;

    std::vector<double> edges;
    bool armed = false;
    for (std::size_t i = 0; i < signal.value.size(); ++i) {
        double v = sign * signal.value[i];
        if (armed && v >= level) {
            double v0 = sign * signal.value[i - 1];
            double t0 = signal.time[i - 1];
            double t1 = signal.time[i];
            edges.push_back(t1 == t0 ? t1 : t0 + (level - v0) / (v - v0) * (t1 - t0));
            armed = false;
        }
        if (!armed && v < rearm)
            armed = true;
    }
    return edges;
}

std::vector<double> whole_cycles(const Signal& phase)
{
    std::vector<double> edges;
    for (std::size_t i = 1; i < phase.value.size(); ++i) {
        double p0 = phase.value[i - 1];
        double p1 = phase.value[i];
        if (p1 < p0 - 1e-9)
            throw MeasureError("the phase falls at t = " + format(phase.time[i]) + " s");
        double t0 = phase.time[i - 1];
        double t1 = phase.time[i];
        for (double whole = std::floor(p0) + 1.0; whole <= p1; whole += 1.0)
            edges.push_back(p1 == p0 ? t1 : t0 + (whole - p0) / (p1 - p0) * (t1 - t0));
    }
    return edges;
}

void require_span(const Signal& signal, double from, double to)
{
    double first = signal.time.front();
    double last = signal.time.back();
    if (!(from < to))
        throw MeasureError("empty window " + format(from) + " to " + format(to) + " s");
    if (from < first || to > last)
        throw MeasureError("window " + format(from) + " to " + format(to) + " s lies outside the data (" +
                           format(first) + " to " + format(last) + " s)");
}

double value_at(const Signal& signal, double t)
{
    const std::vector<double>& time = signal.time;
    if (t < time.front() || t > time.back())
        throw MeasureError("time " + format(t) + " s lies outside the data");

    auto after = std::upper_bound(time.begin(), time.end(), t);
    if (after == time.end())
        return signal.value.back();
    std::size_t i = static_cast<std::size_t>(after - time.begin());
    return lerp(time[i - 1], signal.value[i - 1], time[i], signal.value[i], t);
}

double integral(const Signal& signal, double from, double to)
{
    require_span(signal, from, to);
    const std::vector<double>& time = signal.time;
    const std::vector<double>& value = signal.value;

    auto start = std::upper_bound(time.begin(), time.end(), from);
    std::size_t i = std::max<std::size_t>(1, static_cast<std::size_t>(start - time.begin()));

    double sum = 0.0;
    for (; i < time.size() && time[i - 1] < to; ++i) {
        double t0 = time[i - 1];
        double t1 = time[i];
        if (t1 == t0)
            continue;
        double a = std::max(t0, from);
        double b = std::min(t1, to);
        double va = lerp(t0, value[i - 1], t1, value[i], a);
        double vb = lerp(t0, value[i - 1], t1, value[i], b);
        sum += 0.5 * (va + vb) * (b - a);
    }
    return sum;
}

double tone_amplitude(const Signal& signal, double frequency, double from, int periods)
{
    const int points_per_period = 1024;
    const double two_pi = 6.283185307179586476925;

    if (periods < 1)
        throw MeasureError("window holds no whole period at " + format(frequency) + " Hz");
    // Resample on a uniform grid over whole periods so the bin leaks nothing
    std::size_t count = static_cast<std::size_t>(periods) * points_per_period;
    double step = periods / frequency / static_cast<double>(count);
    require_span(signal, from, from + static_cast<double>(count - 1) * step);
    std::vector<double> samples(count);
    for (std::size_t k = 0; k < count; ++k)
        samples[k] = value_at(signal, from + static_cast<double>(k) * step);

    // Fit offset, slope and the tone together by least squares, because a control voltage
    // that still drifts would otherwise put its ramp's sawtooth component into the bin, and
    // removing the line alone would take part of the tone with it
    double normal[4][5] = {};
    for (std::size_t k = 0; k < count; ++k) {
        double angle = two_pi * static_cast<double>(k % points_per_period) / points_per_period;
        double basis[4] = {1.0, static_cast<double>(k) / static_cast<double>(count), std::cos(angle), std::sin(angle)};
        for (int i = 0; i < 4; ++i) {
            for (int j = 0; j < 4; ++j)
                normal[i][j] += basis[i] * basis[j];
            normal[i][4] += basis[i] * samples[k];
        }
    }
    for (int i = 0; i < 4; ++i) {
        int pivot = i;
        for (int r = i + 1; r < 4; ++r)
            if (std::fabs(normal[r][i]) > std::fabs(normal[pivot][i]))
                pivot = r;
        std::swap(normal[i], normal[pivot]);
        for (int r = 0; r < 4; ++r) {
            if (r == i)
                continue;
            double factor = normal[r][i] / normal[i][i];
            for (int c = i; c < 5; ++c)
                normal[r][c] -= factor * normal[i][c];
        }
    }
    double in_phase = normal[2][4] / normal[2][2];
    double quadrature = normal[3][4] / normal[3][3];
    return std::hypot(in_phase, quadrature);
}

std::size_t nearest(const std::vector<double>& times, double t)
{
    if (times.empty())
        throw MeasureError("no edge to pick from");
    auto after = std::lower_bound(times.begin(), times.end(), t);
    if (after == times.begin())
        return 0;
    if (after == times.end())
        return times.size() - 1;

    // On a tie the earlier edge wins
    std::size_t i = static_cast<std::size_t>(after - times.begin());
    return t - times[i - 1] <= times[i] - t ? i - 1 : i;
}

std::size_t count_in(const std::vector<double>& times, double after, double up_to)
{
    auto first = std::upper_bound(times.begin(), times.end(), after);
    auto last = std::upper_bound(times.begin(), times.end(), up_to);
    return last > first ? static_cast<std::size_t>(last - first) : 0;
}

std::string format(double number)
{
    std::ostringstream text;
    text << number;
    return text.str();
}

}  // namespace labon
