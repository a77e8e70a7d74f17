// Edge times and frequency

#include "edges.hpp"

#include <algorithm>
#include <cmath>

namespace weylock {

std::vector<double> crossings(const Trace& trace, double level, Edge edge, double hysteresis) {
    check_trace(trace, 2, "crossings");
    if (!std::isfinite(level) || !std::isfinite(hysteresis) || hysteresis < 0)
        throw MeasureError("crossings need a finite level and a finite, non-negative hysteresis");
    const auto& t = trace.time;
    const auto& v = trace.value;

    std::vector<double> found;
    double sign = edge == Edge::rising ? 1.0 : -1.0;
    bool armed = sign * (v[0] - level) < -hysteresis;

    for (std::size_t i = 1; i < t.size(); ++i) {
        double before = sign * (v[i - 1] - level);
        double after = sign * (v[i] - level);
        if (!armed) {
            armed = after < -hysteresis;
            continue;
        }
        if (before < 0 && after >= 0) {
            double share = before / (before - after);
            found.push_back(t[i - 1] + share * (t[i] - t[i - 1]));
            armed = false;
        }
    }
    return found;
}

std::vector<double> window(const std::vector<double>& edges, double from, double to) {
    check_times(edges, 0, "window");
    if (!std::isfinite(from) || !std::isfinite(to) || to < from)
        throw MeasureError("a window needs finite ends in order");
    std::vector<double> kept;
    std::copy_if(edges.begin(), edges.end(), std::back_inserter(kept), [&](double t) { return t >= from && t <= to; });
    return kept;
}

double mean_period(const std::vector<double>& edges) {
    check_times(edges, 2, "a period");
    return (edges.back() - edges.front()) / double(edges.size() - 1);
}

double frequency(const std::vector<double>& edges) { return 1.0 / mean_period(edges); }

std::vector<double> whole_pairs(const std::vector<double>& edges) {
    check_times(edges, 3, "a pair of periods");
    std::vector<double> kept(edges);
    if (kept.size() % 2 == 0)
        kept.pop_back();
    return kept;
}

double duty_cycle(const std::vector<double>& rising, const std::vector<double>& falling) {
    check_times(rising, 2, "a duty cycle's rising edges");
    check_times(falling, 1, "a duty cycle's falling edges");
    double period = mean_period(rising);
    double high = 0;
    int counted = 0;
    for (std::size_t i = 0; i + 1 < rising.size(); ++i) {
        auto next = std::upper_bound(falling.begin(), falling.end(), rising[i]);
        if (next == falling.end() || *next > rising[i + 1])
            continue;
        high += *next - rising[i];
        ++counted;
    }
    if (counted == 0)
        throw MeasureError("no falling edge lies between two rising ones");
    return high / counted / period;
}

std::vector<double> pulse_widths(const std::vector<double>& rising, const std::vector<double>& falling) {
    check_times(rising, 1, "pulse widths' rising edges");
    check_times(falling, 1, "pulse widths' falling edges");
    std::vector<double> widths;
    for (std::size_t i = 0; i < rising.size(); ++i) {
        auto next = std::upper_bound(falling.begin(), falling.end(), rising[i]);
        if (next == falling.end())
            break;
        if (i + 1 < rising.size() && *next > rising[i + 1])
            throw MeasureError("two rising edges without a falling edge between them");
        widths.push_back(*next - rising[i]);
    }
    if (widths.empty())
        throw MeasureError("no complete pulse");
    return widths;
}

double average(const Trace& trace, double from, double to) {
    check_trace(trace, 2, "an average");
    if (!std::isfinite(from) || !std::isfinite(to) || !(to > from))
        throw MeasureError("an average needs a finite window of positive length");
    const auto& t = trace.time;
    const auto& v = trace.value;
    if (from < t.front() || to > t.back())
        throw MeasureError("the averaging window lies outside the trace");

    auto at = [&](double time) {
        auto upper = std::upper_bound(t.begin(), t.end(), time);
        if (upper == t.begin())
            return v.front();
        if (upper == t.end())
            return v.back();
        std::size_t i = upper - t.begin();
        double share = (time - t[i - 1]) / (t[i] - t[i - 1]);
        return v[i - 1] + share * (v[i] - v[i - 1]);
    };

    double area = 0;
    double last_time = from;
    double last_value = at(from);
    for (std::size_t i = 0; i < t.size(); ++i) {
        if (t[i] <= from || t[i] >= to)
            continue;
        area += 0.5 * (last_value + v[i]) * (t[i] - last_time);
        last_time = t[i];
        last_value = v[i];
    }
    area += 0.5 * (last_value + at(to)) * (to - last_time);
    return area / (to - from);
}

double cycle_average(const Trace& trace, const std::vector<double>& edges, double from, double to) {
    auto inside = window(edges, from, to);
    if (inside.size() < 2)
        throw MeasureError("a cycle average needs two edges inside its window");
    return average(trace, inside.front(), inside.back());
}

double value_at(const Trace& trace, double time) {
    check_trace(trace, 2, "a sampled value");
    auto upper = std::upper_bound(trace.time.begin(), trace.time.end(), time);
    if (!std::isfinite(time) || upper == trace.time.begin() || upper == trace.time.end())
        throw MeasureError("no sample around the time asked for");
    std::size_t i = std::size_t(upper - trace.time.begin());
    double share = (time - trace.time[i - 1]) / (trace.time[i] - trace.time[i - 1]);
    return trace.value[i - 1] + share * (trace.value[i] - trace.value[i - 1]);
}

double mean_slew(const Trace& trace, double level, Edge edge, double from, double to) {
    auto found = window(crossings(trace, level, edge), from, to);
    if (found.empty())
        throw MeasureError("no edge to take a slew from");
    double sum = 0;
    for (double time : found) {
        auto upper = std::upper_bound(trace.time.begin(), trace.time.end(), time);
        std::size_t i = std::clamp<std::size_t>(std::size_t(upper - trace.time.begin()), 1, trace.time.size() - 1);
        sum += std::fabs((trace.value[i] - trace.value[i - 1]) / (trace.time[i] - trace.time[i - 1]));
    }
    return sum / found.size();
}

Crossing first_crossing(const Trace& trace, double level, double from, double to, double hysteresis) {
    double first = NAN;
    for (Edge edge : {Edge::rising, Edge::falling}) {
        auto found = window(crossings(trace, level, edge, hysteresis), from, to);
        if (!found.empty() && !(found.front() >= first))
            first = found.front();
    }
    if (std::isnan(first))
        throw MeasureError("no crossing of the level inside the window");
    auto upper = std::upper_bound(trace.time.begin(), trace.time.end(), first);
    std::size_t i = std::clamp<std::size_t>(std::size_t(upper - trace.time.begin()), 1, trace.time.size() - 1);
    return {first, std::fabs((trace.value[i] - trace.value[i - 1]) / (trace.time[i] - trace.time[i - 1]))};
}

double drift_rate(const Trace& trace, double from, double to) {
    double middle = 0.5 * (from + to);
    return (average(trace, middle, to) - average(trace, from, middle)) / (middle - from);
}

double worst_magnitude(const std::vector<double>& values) {
    if (values.empty())
        throw MeasureError("no figure to take the worst of");
    double worst = 0;
    for (double value : values) {
        if (!std::isfinite(value))
            throw MeasureError("a figure is not finite");
        worst = std::max(worst, std::fabs(value));
    }
    return worst;
}

}  // namespace weylock
