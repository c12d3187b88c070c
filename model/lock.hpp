// Lock from cold start around the Verilated labon_ctrl
#pragma once

#include "controller.hpp"
#include "parameters.hpp"

#include <memory>
#include <string>
#include <vector>

namespace labon {

// labon_ctrl set to divide by N; throws ModelError when the model was built without the logic
std::unique_ptr<Controller> make_logic(int ratio);

// The pump code labon_icp_table gives for a band and the search's final count
int logic_code(int band, int count);

bool logic_built();

struct LockRun {
    bool locked = false;
    std::string failure;  // why not, when not
    int ratio = 0;
    int phase = 0;
    int band = 0;
    int code = 0;
    double time = 0.0;          // s from rst_n released to the lock flag
    double first_error = 0.0;   // s, fb minus ref at the first reference edge after hold release
};

struct LockSummary {
    std::vector<LockRun> runs;
    bool all_locked = true;
    double worst = 0.0;  // over the runs that locked
    double first_error_worst = 0.0;  // s, largest in size
};

// Every N, the reference's first edge at each of phases equal steps of its period. A run that
// reaches no lock flag inside limit, or ends in cal_fail, is kept with its reason.
LockSummary lock_over_ratios(const Parameters& p, int phases, double limit);

LockRun lock_from_cold(const Parameters& p, Controller& logic, int ratio, double reference_phase, double limit);

}  // namespace labon
