// Command benches
#pragma once

#include "spice.hpp"

#include <map>
#include <set>
#include <string>
#include <utility>
#include <vector>

namespace weylock {

void osc_bench(const std::string& corner);
void ring_bench(const std::string& corner);  // the vco leaf alone: band 0 at the window top, supply gain
void pump_bench(const std::string& corner);
void monitor_bench(const std::string& corner);
void monitor_offsets_bench(const std::string& corner);  // the edge moved by -150 and +150 ps
void monitor_supply_bench(const std::string& corner);   // the supply run of the monitor bench alone
void monitor_noise_bench(const std::string& corner);    // by hand, self-noise estimate from .noise
void monitor_power_bench(const std::string& corner);    // by hand, active power in sampling and calibration
void loop_bench(const std::string& corner);
void loop_bench(const std::string& corner, bool whole);  // whole: the transistor deck at any corner
void tuning_bench(const std::string& corner);
void model_bench(const std::string& corner);
void model_full_bench(const std::string& corner);  // by hand, the jitter estimate untrimmed
void model_case_bench(const std::string& corner);  // writes tests/cases/model_tt.txt
void bias_bench(const std::string& corner);
void start_bench(const std::string& corner);
void start_full_bench(const std::string& corner);   // by hand, the running ring from the ramp to the last count
void start_power_bench(const std::string& corner);  // by hand, band 0 from the ramp and from the operating point

// Options given after the bench's name as --name value
using BenchOptions = std::map<std::string, std::string>;

// Transient solver setting read from --step, --reltol, --abstol, --chgtol, --vntol and --method
struct SolverSetting {
    std::string step = "20e-12";
    std::string reltol = "1e-3";
    std::string abstol = "1e-12";
    std::string chgtol = "1e-14";
    std::string vntol = "1e-6";
    std::string method = "trap";

    std::string option_line() const;  // an ngspice control line
    std::string tag() const;          // for a run folder
    std::string summary() const;
};
SolverSetting solver_from(const BenchOptions& options);

// Refuse any option that is neither a solver setting nor one of the bench's own
void refuse_unknown(const BenchOptions& options, const std::string& bench, const std::set<std::string>& own);

// A whole option's value as a number, or MeasureError naming the option
double number_or_throw(const std::string& name, const std::string& value);

void line_drift_bench(const std::string& corner, const BenchOptions& options);

// Supply ripple on the whole deck, at 10 MHz unless --ripple-hz gives another frequency
void ripple_bench(const std::string& corner, const BenchOptions& options);

// Whole transistor deck from the settling run's locked state, at a given solver setting
void locked_loop_bench(const std::string& corner, const BenchOptions& options);

// Early-then-late feedback clock source of the pump decks
std::string feedback_source(double vdd, double first_edge, double period, double offset, int cycles_each);

// Oscillator frequency for each (band, control voltage) pair, from the osc deck in one ngspice process
std::vector<double> oscillator_sweep(const Setting& setting, const std::vector<std::pair<int, double>>& runs,
                                     const std::string& name, const std::vector<std::string>& includes = {});

}  // namespace weylock
