// Monitor decks shared by the monitor benches
#pragma once

#include "spice.hpp"

#include <string>
#include <vector>

namespace weylock {

extern const std::vector<std::string> monitor_cells;

constexpr double monitor_period = 20e-9;
constexpr double monitor_first_edge = 10e-9;  // reference source edges cross mid-swing at first_edge + k period

// Whole monitor with its bias, drivers and loads (benches/monitor.sp)
Deck monitor_deck(const Setting& setting, const std::string& name);

// Code bits as sources at 0 V, set before each run by select_code
void code_sources(Deck& deck);
void select_code(Deck& deck, const std::string& code, double vdd);
void stepped_code(Deck& deck, const std::vector<int>& codes, const std::vector<int>& starts, double vdd);

// Divider output source that crosses mid-swing at each reference edge plus its offset
std::string divider_source(const std::vector<double>& offsets, double vdd);

// Binary search for the first code at which the latch reads one, as the logic's coarse search
// does. The latch must read zero at code 0 and one at code 127.
struct MonitorSearch {
    int centre;  // first code that reads one
};
Deck coarse_deck(const Setting& setting, double mean, const std::string& name);
MonitorSearch coarse_result(const Setting& setting, const std::string& log, double mean);

}  // namespace weylock
