#include "lock.hpp"

namespace labon {

std::unique_ptr<Controller> make_logic(int)
{
    throw ModelError("this build has no logic: rtl/labon_ctrl.sv was not there to Verilate");
}

int logic_code(int, int)
{
    throw ModelError("this build has no logic: rtl/labon_icp_table.sv was not there to Verilate");
}

bool logic_built() { return false; }

}  // namespace labon
