// Settled levels and delays
#pragma once

#include "waveform.hpp"

#include <vector>

namespace weylock {

// Largest |signal - target| over the given times, each inside both traces
double largest_gap(const Trace& signal, const Trace& target, const std::vector<double>& times);

// |current(time) - steady| / steady. A current under least_share of steady means that the
// source never started, which is an error and never a figure.
double start_error(const Trace& current, double time, double steady, double least_share = 0.5);

// Mean delay from each cause to the first effect after it, which must come within longest
double mean_delay(const std::vector<double>& causes, const std::vector<double>& effects, double longest);

}  // namespace weylock
