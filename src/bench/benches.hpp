// Command benches
#pragma once

#include <string>

namespace weylock {

void osc_bench(const std::string& corner);
void pump_bench(const std::string& corner);
void monitor_bench(const std::string& corner);
void loop_bench(const std::string& corner);

}  // namespace weylock
