// Jitter monitor: calibration fit and edge distribution
#pragma once

#include <vector>

namespace weylock {

// Local fit of the variable chain's delay against code, from the ring period at each
// code of the sweep. The chain closed into a ring passes each edge twice a period, so
// the chain delay is half the ring period.
class DelayFit {
public:
    DelayFit(const std::vector<int>& codes, const std::vector<double>& ring_periods);

    double delay(double code) const;  // chain delay at code, less a constant
    double step(double code) const;   // delay per code at code

private:
    double centre_ = 0;
    double c0_ = 0, c1_ = 0, c2_ = 0;
};

// One point of the cumulative distribution: the share of samples at one delay
struct CdfPoint {
    double delay;
    double share;
};

struct EdgeDistribution {
    double mean;
    double sigma;
};

// Differentiate the sampled cumulative distribution and take its first two moments.
// The distribution may rise or fall with delay, and its ends must reach 0.1 and 0.9 or past them.
EdgeDistribution differentiate(std::vector<CdfPoint> cdf);

}  // namespace weylock
