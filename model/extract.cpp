#include "extract.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>

namespace labon {

namespace {

constexpr double pi = 3.14159265358979323846;
const Complex j(0.0, 1.0);

}  // namespace

FilterMeasurement read_filter_measurement(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw ModelError(path + ": cannot read the filter measurement");
    std::map<std::string, double> values;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::istringstream words(line);
        std::string name, value, rest;
        if (!(words >> name))
            continue;
        if (!(words >> value) || (words >> rest))
            throw ModelError(path + ": line " + std::to_string(number) + " is not 'name value'");
        char* end = nullptr;
        double parsed = std::strtod(value.c_str(), &end);
        if (*end != '\0' || !std::isfinite(parsed))
            throw ModelError(path + ": line " + std::to_string(number) + ": '" + value + "' is not a number");
        if (!values.emplace(name, parsed).second)
            throw ModelError(path + ": '" + name + "' given twice");
    }

    auto take = [&](const std::string& name) {
        auto found = values.find(name);
        if (found == values.end())
            throw ModelError(path + ": missing '" + name + "'");
        double value = found->second;
        values.erase(found);
        return value;
    };
    auto sample = [&](const std::string& band) {
        FilterSample s;
        s.frequency = take("f_" + band + "_hz");
        s.admittance = {take("y_" + band + "_re"), take("y_" + band + "_im")};
        s.r3_current = {take("r3_" + band + "_re"), take("r3_" + band + "_im")};
        s.transfer = {take("h_" + band + "_re"), take("h_" + band + "_im")};
        if (!(s.frequency > 0.0))
            throw ModelError(path + ": f_" + band + "_hz must be positive");
        return s;
    };
    FilterMeasurement m{sample("low"), sample("mid"), sample("high")};
    if (!values.empty())
        throw ModelError(path + ": unknown entry '" + values.begin()->first + "'");
    if (!(m.low.frequency < m.mid.frequency && m.mid.frequency <= m.high.frequency))
        throw ModelError(path + ": frequencies must rise from low to mid to high");
    return m;
}

// With vctrl at AC ground the R3 branch carries V / R3, and what is left of the input
// admittance is C1 beside R2 + C2:
//   Y'(w) = j w C1 + j w C2 / (1 + j w R2 C2)
// At the low frequency Y' is about j w (C1 + C2); at the middle one its real part is about
// 1 / R2 and its imaginary part about w C1. Each value is solved from the one it dominates,
// with the others' small terms, until they agree. C3 comes from the transfer to vctrl,
//   1 / H = 1 + j w R3 C3.
Filter extract_filter(const FilterMeasurement& m)
{
    Filter f;
    f.r3 = 1.0 / m.low.r3_current.real();

    double w_low = 2 * pi * m.low.frequency;
    double w_mid = 2 * pi * m.mid.frequency;
    Complex rest_low = m.low.admittance - m.low.r3_current;
    Complex rest_mid = m.mid.admittance - m.mid.r3_current;

    f.c1 = 0.0;
    f.c2 = rest_low.imag() / w_low;
    f.r2 = 1.0 / rest_mid.real();
    for (int i = 0; i < 200; ++i) {
        Complex branch_mid = rest_mid - j * w_mid * f.c1;
        f.r2 = (1.0 / branch_mid).real();

        Complex series_mid = j * w_mid * f.c2 / (1.0 + j * w_mid * f.r2 * f.c2);
        f.c1 = (rest_mid.imag() - series_mid.imag()) / w_mid;

        double x = w_low * f.r2 * f.c2;
        f.c2 = (rest_low.imag() / w_low - f.c1) * (1.0 + x * x);
    }

    double w_high = 2 * pi * m.high.frequency;
    f.c3 = (1.0 / m.high.transfer).imag() / (w_high * f.r3);

    if (!(f.c1 > 0.0 && f.r2 > 0.0 && f.c2 > 0.0 && f.r3 > 0.0 && f.c3 > 0.0) || !std::isfinite(f.c1 + f.r2 + f.c2 + f.c3))
        throw ModelError("the filter measurement gives no positive C1, R2, C2, R3 and C3");
    return f;
}

FilterSample ideal_sample(const Filter& f, double frequency)
{
    Complex s = j * 2.0 * pi * frequency;
    FilterSample sample;
    sample.frequency = frequency;
    sample.r3_current = 1.0 / f.r3;
    sample.admittance = s * f.c1 + 1.0 / (f.r2 + 1.0 / (s * f.c2)) + sample.r3_current;
    sample.transfer = 1.0 / (1.0 + s * f.r3 * f.c3);
    return sample;
}

}  // namespace labon
