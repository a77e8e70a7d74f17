// pump bench

#include "benches.hpp"
#include "spice.hpp"

namespace weylock {

void pump_bench(const std::string&) { throw MeasureError("the pump bench is not written yet"); }

}  // namespace weylock
