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

// Kicks on each ring node for its ISF, and bias points across the cycle for the ring's .noise
struct JitterPlan {
    int kicks = 24;
    int bias_points = 12;
};

JitterPlan full_jitter_plan();

// Estimate from the ring's impulse sensitivity and the devices' .noise, through the linear loop
// at the corner's 800 MHz lock point. Writes phase_noise.csv into the run folder.
JitterEstimate estimate_jitter(const Setting& setting, const model::Parameters& parameters, const JitterPlan& plan);

}  // namespace weylock
