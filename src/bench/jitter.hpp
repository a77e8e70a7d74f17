// Random jitter estimate
#pragma once

#include "loop_model.hpp"
#include "spice.hpp"

#include <string>
#include <vector>

namespace weylock {

struct JitterSource {
    std::string name;
    double seconds;  // rms over 10 kHz to 25 MHz at 800 MHz
};

struct JitterEstimate {
    double seconds = 0;
    std::vector<JitterSource> sources;
};

// Kicks on each ring node for its ISF, bias points across the cycle for the ring's .noise, and
// the window of the gain runs. Kicks fall a whole number of cycles and 0.618 apart, so their
// phases spread over the cycle whatever the ring's frequency error, and at least 3.5 cycles
// apart, since a shift is read from the edges 1.5 to 3.5 cycles after its kick.
struct JitterPlan {
    int kicks;
    double kick_spacing;   // ring cycles
    double warm_up;        // s before the first kick
    int bias_points;
    int noise_per_decade;  // points of the ring's .noise sweeps
    double gain_from;      // s
    double gain_to;
    bool central_gains;    // -step and +step, or an unstepped run and +step
};

// Kicks and points of the first estimate on the extracted ring, against which a plan is checked
JitterPlan full_jitter_plan();

// Estimate from the ring's impulse sensitivity and the devices' .noise, through the linear loop
// at the corner's 800 MHz lock point. Writes phase_noise.csv into the run folder.
JitterEstimate estimate_jitter(const Setting& setting, const model::Parameters& parameters, const JitterPlan& plan);

}  // namespace weylock
