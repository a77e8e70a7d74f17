// Supply ripple in a clock's frequency

#include "ripple_fit.hpp"

#include "edges.hpp"
#include "waveform.hpp"

#include <Eigen/Dense>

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

    // Build the least-squares system. Each sample is the mean frequency over its interval, so
    // the sine's columns carry the same mean, sin(x)/x of half the interval's phase.
    const double omega = 2 * M_PI * ripple_hz;
    const double middle = 0.5 * (edges.front() + edges.back());
    Eigen::MatrixXd basis(count, 4);
    Eigen::VectorXd hertz(count);
    for (std::size_t i = 0; i < count; ++i) {
        double at = 0.5 * (edges[i] + edges[i + 1]);
        double half = 0.5 * omega * intervals[i];
        double mean_share = std::sin(half) / half;
        double angle = omega * (at - origin);
        basis(i, 0) = 1;
        basis(i, 1) = (at - middle) * ripple_hz;
        basis(i, 2) = mean_share * std::sin(angle);
        basis(i, 3) = mean_share * std::cos(angle);
        hertz(i) = cycles / intervals[i];
    }

    // Solve and read the sine
    Eigen::VectorXd solution = basis.colPivHouseholderQr().solve(hertz);
    RippleFit fit;
    fit.mean_hz = solution(0);
    fit.drift_hz_per_s = solution(1) * ripple_hz;
    fit.amplitude_hz = std::hypot(solution(2), solution(3));
    fit.phase_deg = std::atan2(solution(3), solution(2)) * 180 / M_PI;
    fit.residual_hz = std::sqrt((basis * solution - hertz).squaredNorm() / double(count));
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
