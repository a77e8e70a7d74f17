// Command benches
#pragma once

#include "spice.hpp"

#include <string>
#include <utility>
#include <vector>

namespace weylock {

void osc_bench(const std::string& corner);
void ring_bench(const std::string& corner);  // the vco leaf alone, band 0 at the top of the window
void pump_bench(const std::string& corner);
void monitor_bench(const std::string& corner);
void monitor_offsets_bench(const std::string& corner);  // the edge moved by -150 and +150 ps
void monitor_supply_bench(const std::string& corner);   // the supply run of the monitor bench alone
void loop_bench(const std::string& corner);
void loop_bench(const std::string& corner, bool whole);  // whole: the transistor deck at any corner
void tuning_bench(const std::string& corner);
void model_bench(const std::string& corner);
void model_full_bench(const std::string& corner);  // by hand, the jitter estimate untrimmed
void model_case_bench(const std::string& corner);  // writes tests/cases/model_tt.txt
void bias_bench(const std::string& corner);
void ripple_bench(const std::string& corner);
void start_bench(const std::string& corner);
void start_full_bench(const std::string& corner);   // by hand, the running ring from the ramp to the last count
void start_power_bench(const std::string& corner);  // by hand, band 0 from the ramp and from the operating point

// Early-then-late feedback clock source of the pump decks
std::string feedback_source(double vdd, double first_edge, double period, double offset, int cycles_each);

// Oscillator frequency for each (band, control voltage) pair, from the osc deck in one ngspice process
std::vector<double> oscillator_sweep(const Setting& setting, const std::vector<std::pair<int, double>>& runs,
                                     const std::string& name, const std::vector<std::string>& includes = {});

}  // namespace weylock
