#include "lock.hpp"

namespace labon {

std::unique_ptr<Controller> make_logic(int)
{
    throw ModelError("this build has no logic: rtl/labon_ctrl.sv was not there to Verilate");
}

}  // namespace labon
