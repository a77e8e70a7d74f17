// Supply ripple in a clock's frequency

#include "ripple_fit.hpp"

#include "edges.hpp"
#include "tone.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cmath>

namespace weylock {

namespace {

constexpr int fewest_ripple_periods = 2;
constexpr int fewest_per_ripple = 8;
constexpr double widest_interval = 1.5;  // against the median, beyond which an edge is missing

}  // namespace

double RippleFit::signed_amplitude_hz() const { return std::fabs(phase_deg) <= 90 ? amplitude_hz : -amplitude_hz; }

RippleFit ripple_fit(const std::vector<double>& edges, double ripple_hz, double origin, int cycles) {
    if (!std::isfinite(ripple_hz) || !(ripple_hz > 0) || !std::isfinite(origin))
        throw MeasureError("a ripple fit needs a finite, positive ripple frequency and a finite origin");
    if (cycles < 1)
        throw MeasureError("a ripple fit needs one or more clock periods an interval");
    check_times(edges, 2, "a ripple fit");

    // Check the span and the sampling
    const double span = edges.back() - edges.front();
    const double ripple_periods = span * ripple_hz;
    if (ripple_periods < fewest_ripple_periods * (1 - 1e-9))
        throw MeasureError("a ripple fit needs two whole ripple periods, found " + std::to_string(ripple_periods));
    const std::size_t count = edges.size() - 1;
    if (double(count) < fewest_per_ripple * ripple_periods)
        throw MeasureError("a ripple fit needs " + std::to_string(fewest_per_ripple) +
                           " or more intervals a ripple period, found " + std::to_string(count) + " over " +
                           std::to_string(ripple_periods) + " periods");

    // Refuse a missing or an extra edge
    std::vector<double> intervals(count);
    for (std::size_t i = 0; i < count; ++i)
        intervals[i] = edges[i + 1] - edges[i];
    std::vector<double> sorted(intervals);
    std::nth_element(sorted.begin(), sorted.begin() + count / 2, sorted.end());
    const double median = sorted[count / 2];
    for (std::size_t i = 0; i < count; ++i)
        if (intervals[i] > widest_interval * median || intervals[i] < median / widest_interval)
            throw MeasureError("interval " + std::to_string(i) + " of the ripple fit is " +
                               std::to_string(intervals[i] / median) + " times the median, so an edge is missing or extra");

    // Fit each interval's mean frequency at its middle. A sample averages the sine over its
    // interval, so the amplitude is divided by the mean of sin(x)/x of half each interval's phase.
    const double omega = 2 * M_PI * ripple_hz;
    std::vector<double> time(count), hertz(count);
    double mean_share = 0;
    for (std::size_t i = 0; i < count; ++i) {
        time[i] = 0.5 * (edges[i] + edges[i + 1]);
        hertz[i] = cycles / intervals[i];
        double half = 0.5 * omega * intervals[i];
        mean_share += std::sin(half) / half / double(count);
    }
    SineFit sines = fit_sines(time, hertz, {ripple_hz}, "the ripple fit");

    // Refer the sine to the ripple's origin and the mean to the span's middle
    const Tone& tone = sines.tones.front();
    RippleFit fit;
    fit.mean_hz = sines.offset + sines.drift * (0.5 * (edges.front() + edges.back()) - time.front());
    fit.drift_hz_per_s = sines.drift;
    fit.amplitude_hz = tone.amplitude / mean_share;
    fit.phase_deg = std::remainder(tone.phase + omega * (origin - time.front()), 2 * M_PI) * 180 / M_PI;
    fit.residual_hz = sines.residual;
    fit.samples = count;
    if (!std::isfinite(fit.mean_hz) || !std::isfinite(fit.amplitude_hz) || !(fit.mean_hz > 0))
        throw MeasureError("the ripple fit gave no finite, positive mean frequency");
    return fit;
}

std::vector<double> ripple_span(const std::vector<double>& edges, double from, double ripple_hz, int periods) {
    check_times(edges, 2, "a ripple span");
    if (!std::isfinite(from) || !std::isfinite(ripple_hz) || !(ripple_hz > 0) || periods < 1)
        throw MeasureError("a ripple span needs a finite start, a positive ripple frequency and one or more periods");
    const double to = from + periods / ripple_hz;
    auto first = std::upper_bound(edges.begin(), edges.end(), from);
    auto last = std::lower_bound(edges.begin(), edges.end(), to);
    if (first == edges.begin())
        throw MeasureError("no edge at or before the ripple span's start");
    if (last == edges.end())
        throw MeasureError("the edges end before the ripple span does");
    return std::vector<double>(first - 1, last + 1);
}

RippleFit ripple_fit_file(const std::string& path, const std::string& vector, double level, double from,
                          double ripple_hz, double origin, int cycles) {
    auto table = Waveforms::read(path);
    auto edges = crossings(table[vector], level, Edge::rising);
    return ripple_fit(ripple_span(edges, from, ripple_hz, fewest_ripple_periods), ripple_hz, origin, cycles);
}

}  // namespace weylock
