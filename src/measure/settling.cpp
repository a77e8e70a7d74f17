// Settled levels and delays

#include "settling.hpp"

#include "edges.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace weylock {

double largest_gap(const Trace& signal, const Trace& target, const std::vector<double>& times) {
    if (times.empty())
        throw MeasureError("no time to compare the levels at");
    double largest = 0;
    for (double time : times)
        largest = std::max(largest, std::fabs(value_at(signal, time) - value_at(target, time)));
    return largest;
}

double start_error(const Trace& current, double time, double steady, double least_share) {
    if (!std::isfinite(steady) || !(steady > 0))
        throw MeasureError("the steady current must be positive and finite");
    double value = value_at(current, time);
    if (!(value >= least_share * steady))
        throw MeasureError("the source did not start: " + std::to_string(value / steady) + " of its steady current");
    return std::fabs(value - steady) / steady;
}

double mean_delay(const std::vector<double>& causes, const std::vector<double>& effects, double longest) {
    check_times(causes, 1, "causes of a delay");
    check_times(effects, 1, "effects of a delay");
    if (!(longest > 0))
        throw MeasureError("the longest delay must be positive");
    double sum = 0;
    for (double cause : causes) {
        auto effect = std::upper_bound(effects.begin(), effects.end(), cause);
        if (effect == effects.end() || *effect - cause > longest)
            throw MeasureError("an edge has no effect within " + std::to_string(longest * 1e9) + " ns");
        sum += *effect - cause;
    }
    return sum / causes.size();
}

}  // namespace weylock
