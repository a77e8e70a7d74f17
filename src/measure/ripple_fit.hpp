// Supply ripple in a clock's frequency
#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace weylock {

// Frequency of a clock fitted as a mean, a linear trend and a sine at the ripple's frequency
struct RippleFit {
    double mean_hz = 0;          // at the middle of the span
    double drift_hz_per_s = 0;
    double amplitude_hz = 0;     // never negative
    double phase_deg = 0;        // of the frequency's sine against the ripple's, -180 to 180
    double residual_hz = 0;      // rms of what the fit leaves
    std::size_t samples = 0;

    // Negative when the frequency falls as the supply rises (the phase beyond 90 degrees)
    double signed_amplitude_hz() const;
};

// Fit to the frequency of every interval between successive edges, each interval holding
// `cycles` periods of the clock. The ripple is sin(2 pi ripple_hz (t - origin)). The edges
// must span two whole ripple periods or more, with eight intervals or more in each.
RippleFit ripple_fit(const std::vector<double>& edges, double ripple_hz, double origin, int cycles = 1);

// Edges from the last one at or before `from` to the first one at or after `periods` ripple
// periods later
std::vector<double> ripple_span(const std::vector<double>& edges, double from, double ripple_hz, int periods = 2);

// The same fit over two ripple periods from `from`, read from the rising edges of one vector
// of a wrdata file
RippleFit ripple_fit_file(const std::string& path, const std::string& vector, double level, double from,
                          double ripple_hz, double origin, int cycles);

}  // namespace weylock
