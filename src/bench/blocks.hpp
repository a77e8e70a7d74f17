// Block runs for the loop model
#pragma once

#include "loop_model.hpp"
#include "spice.hpp"

#include <string>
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

// Measure the blocks of the setting's corner through its header and netlist. The monitor
// entries of the result are the synthetic chain, since no block run measures them here.
BlockRuns measure_blocks(const Setting& setting);

// Monitor chain used until the monitor bench feeds the model: 1/I-shaped, about 400 ps
// across the codes, with a 4 ns ring period at mid code
void synthetic_monitor(model::Parameters& parameters);

}  // namespace weylock
