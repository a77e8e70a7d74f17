// Edge-matched comparison of two runs

#include "edge_pair.hpp"

#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace weylock {

std::vector<double> matched_difference(const std::vector<double>& first, const std::vector<double>& second,
                                       double start, std::size_t count) {
    check_times(first, 2, "the first run's edges");
    check_times(second, 2, "the second run's edges");
    if (!std::isfinite(start))
        throw MeasureError("an edge-matched difference needs a finite start");
    if (count < 2)
        throw MeasureError("an edge-matched difference needs two or more edges");

    // Require the same edges before the start
    std::size_t before = std::lower_bound(first.begin(), first.end(), start) - first.begin();
    std::size_t other = std::lower_bound(second.begin(), second.end(), start) - second.begin();
    if (before != other)
        throw MeasureError("the runs hold " + std::to_string(before) + " and " + std::to_string(other) +
                           " edges before the start, so they did not start alike");
    if (first.size() - before < count || second.size() - before < count)
        throw MeasureError("the window needs " + std::to_string(count) + " edges from the start, the runs hold " +
                           std::to_string(first.size() - before) + " and " + std::to_string(second.size() - before));

    // Take the median period of the second run over the window
    std::vector<double> periods;
    for (std::size_t k = 1; k < count; ++k)
        periods.push_back(second[before + k] - second[before + k - 1]);
    std::nth_element(periods.begin(), periods.begin() + periods.size() / 2, periods.end());
    double period = periods[periods.size() / 2];

    // Pair edge k with edge k. A slow ripple can move the edges by more than a period in all,
    // but only by a few ps from one edge to the next, so a step of a quarter period is an edge
    // missing from one run or added to it.
    std::vector<double> difference;
    double previous = 0;
    for (std::size_t k = 0; k < count; ++k) {
        double shift = first[before + k] - second[before + k];
        if (std::fabs(shift - previous) >= 0.25 * period)
            throw MeasureError("edge " + std::to_string(k) + " of the window moves by a quarter period or more against " +
                               (k ? "the edge before it" : "the start") + ", so one run has a missing or an extra edge");
        difference.push_back(shift);
        previous = shift;
    }
    return difference;
}

double peak_to_peak(const std::vector<double>& values) {
    if (values.size() < 2)
        throw MeasureError("a peak-to-peak value needs two or more values");
    for (double value : values)
        if (!std::isfinite(value))
            throw MeasureError("a value of the peak-to-peak is not finite");
    auto [low, high] = std::minmax_element(values.begin(), values.end());
    return *high - *low;
}

}  // namespace weylock
