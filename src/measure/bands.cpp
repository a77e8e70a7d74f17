// Band ranges of the oscillator

#include "bands.hpp"

#include "waveform.hpp"

#include <algorithm>
#include <cmath>

namespace weylock {

namespace {

void check_band(const BandRange& band) {
    if (!std::isfinite(band.low) || !std::isfinite(band.high))
        throw MeasureError("a band's frequency is not finite");
    if (!(band.high > band.low) || !(band.low > 0))
        throw MeasureError("a band must rise with control voltage and stay above zero");
}

}  // namespace

double overlap_pct(const BandRange& a, const BandRange& b) {
    check_band(a);
    check_band(b);
    double shared = std::min(a.high, b.high) - std::max(a.low, b.low);
    double narrower = std::min(a.high - a.low, b.high - b.low);
    return 100.0 * shared / narrower;
}

double worst_overlap_pct(const std::vector<BandRange>& bands) {
    if (bands.size() < 2)
        throw MeasureError("overlap needs two or more bands");
    double worst = HUGE_VAL;
    for (std::size_t i = 0; i + 1 < bands.size(); ++i)
        worst = std::min(worst, overlap_pct(bands[i], bands[i + 1]));
    return worst;
}

double gain(const BandRange& band, double low_volts, double high_volts) {
    check_band(band);
    if (!std::isfinite(low_volts) || !std::isfinite(high_volts) || !(high_volts > low_volts))
        throw MeasureError("the control window must be finite and of positive width");
    return (band.high - band.low) / (high_volts - low_volts);
}

}  // namespace weylock
