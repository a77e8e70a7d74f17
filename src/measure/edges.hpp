// Edge times and frequency
#pragma once

#include "waveform.hpp"

#include <vector>

namespace weylock {

enum class Edge { rising, falling };

// Times at which the trace crosses level, interpolated between samples. A crossing counts
// only after the trace has been beyond level by hysteresis on the other side.
std::vector<double> crossings(const Trace& trace, double level, Edge edge, double hysteresis = 0.05);

// Edges inside [from, to]
std::vector<double> window(const std::vector<double>& edges, double from, double to);

// Mean period from the first to the last edge
double mean_period(const std::vector<double>& edges);
double frequency(const std::vector<double>& edges);

// Edges cut to an odd count from the first, so that they span whole pairs of periods. A ring
// whose alternate periods differ (a divider on its output) then gives its true mean period.
std::vector<double> whole_pairs(const std::vector<double>& edges);

// High time over period, from rising and falling edges of one trace
double duty_cycle(const std::vector<double>& rising, const std::vector<double>& falling);

// Width of each high pulse: every rising edge paired with the next falling edge
std::vector<double> pulse_widths(const std::vector<double>& rising, const std::vector<double>& falling);

// Mean of a trace over [from, to], trapezoidal
double average(const Trace& trace, double from, double to);

// Mean of a trace over the whole periods between the first and last of the edges inside
// [from, to], so that a ripple at the edges' rate does not move it
double cycle_average(const Trace& trace, const std::vector<double>& edges, double from, double to);

// Value at a time inside the trace, linear between samples
double value_at(const Trace& trace, double time);

// Mean |dv/dt| of the samples around each crossing of level in one direction within [from, to]
double mean_slew(const Trace& trace, double level, Edge edge, double from, double to);

// First crossing of level in either direction inside [from, to], with |dv/dt| over the
// samples either side of it
struct Crossing {
    double time;
    double slope;
};
Crossing first_crossing(const Trace& trace, double level, double from, double to, double hysteresis = 0.02);

// Drift rate over a window, from the averages of its two halves (units per second)
double drift_rate(const Trace& trace, double from, double to);

// Largest magnitude of signed figures, so that -300 outranks +40
double worst_magnitude(const std::vector<double>& values);

}  // namespace weylock
