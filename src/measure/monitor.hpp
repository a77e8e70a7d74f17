// Jitter monitor: calibration fit and edge distribution
#pragma once

#include <vector>

namespace weylock {

// Chain delay against code from the ring period at each calibrated code. The ring passes
// each edge through the chain twice a period, so the chain delay is half the ring period.
// Each code is smoothed over its nearest neighbours by a local quadratic, because delay
// follows 1/I and one curve over the whole sweep misplaces the codes at its ends.
class DelayFit {
public:
    // Codes must rise strictly, and the delay must move the same way at every code
    DelayFit(const std::vector<int>& codes, const std::vector<double>& ring_periods);

    double delay(double code) const;  // chain delay at code
    double step(double code) const;   // delay per code at code
    int direction() const { return direction_; }  // +1 when delay rises with code

private:
    struct Local {
        double centre, c0, c1, c2;
    };
    Local local(double code) const;

    std::vector<int> codes_;
    std::vector<double> delays_;
    int direction_ = 0;
};

constexpr int highest_monitor_code = 127;

// Chain delay at every code from 0 to 127: the calibration fit across a sweep's codes, and a
// straight line from each end of the sweep to the ring period taken at code 0 or 127. The
// delay must rise with the code at every step.
class ChainDelay {
public:
    ChainDelay(const std::vector<int>& codes, const std::vector<double>& ring_periods, double first_period,
               double last_period);

    double delay(int code) const;

private:
    DelayFit fit_;
    int first_, last_;
    double first_delay_, last_delay_;
};

// One point of the cumulative distribution: the share of ones at one clock delay
struct CdfPoint {
    double delay;
    double share;
};

// Cumulative points of a sweep whose codes rise and may repeat, as the logic presents them: one
// point a code on the chain's delay, with the mean share of the readings at that code. Each
// reading counts ones of `samples` decisions.
std::vector<CdfPoint> sweep_points(const std::vector<int>& codes, const std::vector<int>& ones, int samples,
                                   const ChainDelay& chain);

struct EdgeDistribution {
    double mean;
    double sigma;
};

// Differentiate a sampled cumulative distribution into the mean and sigma of the edge.
// The points must be in rising order of delay, and the share must rise from exactly zero
// at the first point to exactly one at the last. Each share counts `samples` decisions,
// and a fall of one count between points is taken as counting noise, but a larger fall or
// an end one count off its plateau is refused.
EdgeDistribution differentiate(const std::vector<CdfPoint>& cdf, int samples);

// One cycle's clock lead over the data edge, and the displacement of that edge
struct LeadSample {
    double displacement;
    double lead;
};

// Clock lead at the undisplaced edge at each code, from leads taken at unequal sets of
// displacements. One common slope against the displacement is fitted within the codes, so
// that a code read mostly at early or late edges is not moved by them. Every code needs one
// or more samples, and the displacements must spread within some code.
std::vector<double> undisplaced_leads(const std::vector<std::vector<LeadSample>>& codes);

// Refuse a recovered mean further than tolerance from the mean that was applied
void check_mean(const EdgeDistribution& found, double expected, double tolerance);

}  // namespace weylock
