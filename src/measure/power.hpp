// Loop power from the whole deck and the idle monitor
#pragma once

namespace weylock {

struct LoopPower {
    double runs_w = 0;     // mean of the late and early ten-cycle runs
    double monitor_w = 0;  // idle monitor less the inputs that the whole deck holds
    double total_w = 0;
};

// Every argument is the power drawn from a supply, in W. The idle monitor's share is the
// operating point of the whole monitor less that of its inputs alone, each with its own bias,
// because the whole deck already holds those inputs.
LoopPower loop_power(double late_w, double early_w, double monitor_w, double inputs_w);

}  // namespace weylock
