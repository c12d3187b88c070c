#include "lock.hpp"

#include "analysis.hpp"
#include "loop.hpp"

#include <algorithm>
#include <cmath>

namespace labon {

LockRun lock_from_cold(const Parameters& p, Controller& logic, int ratio, double reference_phase, double limit)
{
    Loop loop(p, logic);
    loop.preset({0.0, 0.0, 0.0, 0.0});
    loop.start(reference_phase / p.fref, 0.0);
    loop.run(limit, true);

    LockRun run;
    run.ratio = ratio;
    run.band = loop.controls().band;
    run.code = loop.controls().icp;
    if (loop.controls().cal_fail) {
        run.failure = "the logic set cal_fail";
        return run;
    }
    if (loop.lock_time() < 0.0) {
        run.failure = "no lock flag within " + std::to_string(limit * 1e6) + " us";
        return run;
    }
    run.locked = true;
    run.time = loop.lock_time();
    auto first = loop.first_error_after_close();
    if (!first)
        throw ModelError("N = " + std::to_string(ratio) + ": locked without a close");
    run.first_error = *first;
    return run;
}

LockSummary lock_over_ratios(const Parameters& p, int phases, double limit)
{
    LockSummary summary;
    for (int ratio = lowest_ratio; ratio <= highest_ratio; ++ratio) {
        for (int k = 0; k < phases; ++k) {
            std::unique_ptr<Controller> logic = make_logic(ratio);
            LockRun run = lock_from_cold(p, *logic, ratio, static_cast<double>(k) / phases, limit);
            run.phase = k;
            summary.runs.push_back(run);
            if (!run.locked) {
                summary.all_locked = false;
                continue;
            }
            summary.worst = std::max(summary.worst, run.time);
            if (std::fabs(run.first_error) > std::fabs(summary.first_error_worst))
                summary.first_error_worst = run.first_error;
        }
    }
    return summary;
}

}  // namespace labon
