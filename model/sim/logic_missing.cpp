// ============================================================================
// logic_missing.cpp  stand-in when the build holds no logic netlist
// ============================================================================
#include <stdexcept>

#include "logic.hpp"

namespace datcor {

std::unique_ptr<Logic> make_verilated_logic() {
  throw std::runtime_error("the model was built without rtl/datcor_logic.sv, so it holds no logic");
}

bool verilated_logic_built() { return false; }

}  // namespace datcor
