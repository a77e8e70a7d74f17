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

// Estimate from the ring's impulse sensitivity and the devices' .noise, through the linear loop
// at the corner's 800 MHz lock point. Writes phase_noise.csv into the run folder.
JitterEstimate estimate_jitter(const Setting& setting, const model::Parameters& parameters);

}  // namespace weylock
