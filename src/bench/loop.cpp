// loop bench

#include "benches.hpp"
#include "spice.hpp"

namespace weylock {

void loop_bench(const std::string&) { throw MeasureError("the loop bench is not written yet"); }

}  // namespace weylock
