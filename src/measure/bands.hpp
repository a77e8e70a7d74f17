// Band ranges of the oscillator
#pragma once

#include <vector>

namespace weylock {

struct BandRange {
    double low;   // frequency at the bottom of the control window
    double high;  // frequency at the top of the control window
};

// Shared range of two bands as a percentage of the narrower band's range. A gap gives a
// negative figure. Bands are taken in code order, never sorted by frequency.
double overlap_pct(const BandRange& a, const BandRange& b);

// Smallest overlap over each pair of adjacent codes
double worst_overlap_pct(const std::vector<BandRange>& bands);

// Slope of a band through two control voltages
double gain(const BandRange& band, double low_volts, double high_volts);

}  // namespace weylock
