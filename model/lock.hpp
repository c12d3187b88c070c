// Lock from cold start around the Verilated labon_ctrl
#pragma once

#include "controller.hpp"
#include "parameters.hpp"

#include <memory>
#include <vector>

namespace labon {

// labon_ctrl set to divide by N; throws ModelError when the model was built without the logic
std::unique_ptr<Controller> make_logic(int ratio);

// The pump code labon_icp_table gives for a band and the search's final count
int logic_code(int band, int count);

bool logic_built();

struct LockRun {
    int ratio = 0;
    int phase = 0;
    int band = 0;
    int code = 0;
    double time = 0.0;  // s from rst_n released to the lock flag
};

struct LockSummary {
    std::vector<LockRun> runs;
    double worst = 0.0;
};

// Every N, the reference's first edge at each of phases equal steps of its period; a run that
// reaches no lock flag inside limit, or ends in cal_fail, throws ModelError
LockSummary lock_over_ratios(const Parameters& p, int phases, double limit);

LockRun lock_from_cold(const Parameters& p, Controller& logic, int ratio, double reference_phase, double limit);

}  // namespace labon
