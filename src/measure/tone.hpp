// Sine tones at known frequencies
#pragma once

#include "waveform.hpp"

#include <string>
#include <vector>

namespace weylock {

struct Tone {
    double hertz;
    double amplitude;  // peak
    double phase;      // radians, of a sine starting at the fit's first time
};

// Offset, linear drift and sines fitted together by least squares
struct SineFit {
    double offset = 0;    // at the first sample's time
    double drift = 0;     // per second
    double residual = 0;  // rms of what the fit leaves
    std::vector<Tone> tones;
};

// Fit to samples in time order. There must be four samples or more a column, a whole period
// of the lowest tone, and more than one cycle between any two tones over the samples.
SineFit fit_sines(const std::vector<double>& time, const std::vector<double>& value,
                  const std::vector<double>& hertz, const std::string& what);

// Least-squares amplitude and phase of a sine at each frequency, fitted together with an
// offset and a linear drift over the samples inside [from, to]. The window must hold at least
// one whole period of the lowest tone, and the tones must differ by more than one cycle over it.
std::vector<Tone> fit_tones(const Trace& trace, const std::vector<double>& hertz, double from, double to);

// Tones of a clock's frequency, from the rising edges inside [from, to]. Each period gives one
// sample of 1 / period at its middle.
std::vector<Tone> frequency_tones(const std::vector<double>& edges, const std::vector<double>& hertz, double from,
                                  double to);

}  // namespace weylock
