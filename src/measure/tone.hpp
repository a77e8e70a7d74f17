// Sine tones at known frequencies
#pragma once

#include "waveform.hpp"

#include <vector>

namespace weylock {

struct Tone {
    double hertz;
    double amplitude;  // peak
    double phase;      // radians, of a sine starting at the fit's first time
};

// Least-squares amplitude and phase of a sine at each frequency, fitted together with an
// offset and a linear drift over the samples inside [from, to]. The window must hold at least
// one whole period of the lowest tone, and the tones must differ by more than one cycle over it.
std::vector<Tone> fit_tones(const Trace& trace, const std::vector<double>& hertz, double from, double to);

// Tones of a clock's frequency, from the rising edges inside [from, to]. Each period gives one
// sample of 1 / period at its middle.
std::vector<Tone> frequency_tones(const std::vector<double>& edges, const std::vector<double>& hertz, double from,
                                  double to);

}  // namespace weylock
