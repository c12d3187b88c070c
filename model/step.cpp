#include "step.hpp"

#include "curves.hpp"
#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace labon {

std::vector<PhaseRecord> read_phase(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw ModelError(path + ": cannot read the phase file");
    std::vector<PhaseRecord> records;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::istringstream words(line);
        std::string first, second, rest;
        if (!(words >> first >> second) || (words >> rest))
            throw ModelError(path + ": line " + std::to_string(number) + " is not 'reference_time error'");
        char* end1 = nullptr;
        char* end2 = nullptr;
        double reference = std::strtod(first.c_str(), &end1);
        double error = std::strtod(second.c_str(), &end2);
        if (*end1 != '\0' || *end2 != '\0' || !std::isfinite(reference) || !std::isfinite(error))
            throw ModelError(path + ": line " + std::to_string(number) + " holds something other than two numbers");
        if (!records.empty() && !(reference > records.back().reference))
            throw ModelError(path + ": line " + std::to_string(number) + ": reference edges must rise in time");
        records.push_back({reference, error});
    }
    if (records.size() < 2)
        throw ModelError(path + ": a step needs at least two reference edges");
    return records;
}

namespace {

double nearest_error(const std::vector<double>& feedback, double t)
{
    if (feedback.empty())
        throw ModelError("the model produced no fb edge");
    auto after = std::lower_bound(feedback.begin(), feedback.end(), t);
    double best = after == feedback.end() ? *(after - 1) : *after;
    if (after != feedback.begin() && std::fabs(*(after - 1) - t) < std::fabs(best - t))
        best = *(after - 1);
    return best - t;
}

}  // namespace

StepComparison compare_step(const Parameters& p, const StepRun& run, const std::vector<PhaseRecord>& transistor)
{
    if (transistor.size() < 2)
        throw ModelError("a step needs at least two reference edges");
    double step = transistor.front().error;
    if (step == 0.0)
        throw ModelError("the transistor run starts with no phase error, so there is no step to compare");
    double first_feedback = transistor.front().reference + step;
    if (!(first_feedback > run.release))
        throw ModelError("the first fb edge lies before div_rst is released");

    auto band = p.tuning.find(run.band);
    if (band == p.tuning.end())
        throw ModelError("the parameter file has no tuning points for band " + std::to_string(run.band));
    double target = run.ratio * p.fref;
    double own = TuningCurve(band->second).frequency(run.vctrl);

    PresetController controller(run.band, run.code, run.ratio, run.release);
    Loop loop(p, controller);
    loop.preset({run.vctrl, run.vctrl, run.vctrl, 0.0});

    // the whole curve moves with the preset, so the loop's gain there scales by the same ratio
    if (run.offset) {
        double offset = *run.offset;
        if (!std::isfinite(offset) || std::fabs(offset) >= 0.1)
            throw ModelError("a frequency offset of " + std::to_string(offset * 1e6) +
                             " ppm is no preset's; the replay takes offsets under 10 %");
        double scale = target * (1.0 + offset) / own;
        loop.set_frequency_scale([scale](double) { return scale; });
    }
    loop.place_first_feedback(first_feedback);

    // the transistor run's own reference edges, since its reference buffer's delay still moves
    std::vector<double> edges;
    for (const PhaseRecord& record : transistor)
        edges.push_back(record.reference);
    loop.follow_reference(edges);
    loop.start(transistor.front().reference, 0.0);
    loop.run(transistor.back().reference + 1.0 / p.fref);

    StepComparison result;
    result.curve_offset = own / target - 1.0;
    double largest = -1.0;
    for (std::size_t k = 0; k < transistor.size(); ++k) {
        double model = nearest_error(loop.feedback_edges(), transistor[k].reference);
        result.model.push_back(model);
        double gap = std::fabs(model - transistor[k].error);
        if (gap > largest) {
            largest = gap;
            result.worst_edge = k;
        }
    }
    result.mismatch_pct = 100.0 * largest / std::fabs(step);
    return result;
}

}  // namespace labon
