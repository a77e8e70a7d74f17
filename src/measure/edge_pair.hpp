// Edge-matched comparison of two runs
#pragma once

#include <cstddef>
#include <vector>

namespace weylock {

// Edge k of first less edge k of second, for count edges from the first edge at or after start.
// The runs must be identical before start, so both hold the same number of edges there. A
// difference that steps by a quarter period or more from one edge to the next, or from zero at
// the first, means that one run has a missing or an extra edge.
std::vector<double> matched_difference(const std::vector<double>& first, const std::vector<double>& second,
                                       double start, std::size_t count);

// Largest value less the smallest
double peak_to_peak(const std::vector<double>& values);

}  // namespace weylock
