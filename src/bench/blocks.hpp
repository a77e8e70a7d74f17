// Block runs for the loop model
#pragma once

#include "loop_model.hpp"
#include "spice.hpp"

#include <string>
#include <utility>
#include <vector>

namespace weylock {

// Cells that the block runs simulate
extern const std::vector<std::string> block_cells;

struct DividerCount {
    int modulus;
    double ratio;  // fdiv period over the input period, against 2 m
    bool correct;
};

struct BlockRuns {
    model::Parameters parameters;
    std::vector<DividerCount> divider;
    double divider_test_hz = 0;  // input clock of the divider counts
    double pump_charge_gain = 0; // net charge a cycle per second of offset at 0.5 vdd
};

struct Filter {
    double r1, c1, c2;
};

// Ring frequency for each (band, control voltage) pair from the osc bench's deck, in one
// ngspice process, each run lasting stop
std::vector<double> oscillator_runs(const Setting& setting, const std::vector<std::pair<int, double>>& runs,
                                    const std::string& name, double stop);

// The grid points of 0.2 to 0.8 vdd nearest the lock point of a band's measured points, less
// those already run
std::vector<double> points_near(const std::vector<double>& volts, const std::vector<double>& hertz, double vdd);

// Pump currents against vctrl, the hold drive and the held presets, from one DC sweep
void measure_pump(const Setting& setting, model::Parameters& parameters);

// R1, C1 and C2 fitted to the loop filter's impedance
Filter measure_filter(const Setting& setting);

// PFD reset pulse and the pump's charge gain at mid window, to which the DC pump curves are
// scaled. Returns the charge gain.
double measure_pfd(const Setting& setting, const Filter& filter, model::Parameters& parameters);

// Measure the blocks of the setting's corner through its header and netlist. The monitor
// entries of the result are the synthetic chain, since no block run measures them here.
BlockRuns measure_blocks(const Setting& setting);

// Monitor chain used until the monitor bench feeds the model: 1/I-shaped, about 400 ps
// across the codes, with a 4 ns ring period at mid code
void synthetic_monitor(model::Parameters& parameters);

}  // namespace weylock
