// Time-interval error and the reference spur
#pragma once

#include <vector>

namespace weylock {

// Edge times less the straight line fitted through them. A record with an interval more than a
// quarter period from the median is refused, because a missing edge shifts every later one.
std::vector<double> time_interval_error(const std::vector<double>& edges);

// Sideband at the reference frequency, in dBc, from the TIE of the output edges. The edges
// must span a whole number of reference periods, which fixes the FFT bin.
double reference_spur_dbc(const std::vector<double>& edges, double reference_hz);

}  // namespace weylock
