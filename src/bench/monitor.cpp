// monitor bench

#include "benches.hpp"
#include "spice.hpp"

namespace weylock {

void monitor_bench(const std::string&) { throw MeasureError("the monitor bench is not written yet"); }

}  // namespace weylock
