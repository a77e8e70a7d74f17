// Jitter monitor: calibration fit and edge distribution

#include "monitor.hpp"

#include "waveform.hpp"

#include <Eigen/Dense>

#include <algorithm>
#include <cmath>
#include <numeric>

namespace weylock {

DelayFit::DelayFit(const std::vector<int>& codes, const std::vector<double>& ring_periods) {
    if (codes.size() != ring_periods.size())
        throw MeasureError("the calibration has unequal numbers of codes and periods");
    if (codes.size() < 4)
        throw MeasureError("the calibration fit needs four or more codes");
    for (double period : ring_periods)
        if (!(period > 0) || !std::isfinite(period))
            throw MeasureError("a ring period is not a positive number");

    // Fit a quadratic about the sweep centre by least squares
    const auto count = static_cast<Eigen::Index>(codes.size());
    centre_ = std::accumulate(codes.begin(), codes.end(), 0.0) / double(count);
    Eigen::MatrixXd basis(count, 3);
    Eigen::VectorXd delay(count);
    for (Eigen::Index i = 0; i < count; ++i) {
        double x = codes[i] - centre_;
        basis(i, 0) = 1.0;
        basis(i, 1) = x;
        basis(i, 2) = x * x;
        delay(i) = 0.5 * ring_periods[i];
    }
    Eigen::Vector3d fit = basis.colPivHouseholderQr().solve(delay);
    c0_ = fit(0);
    c1_ = fit(1);
    c2_ = fit(2);
    if (!(std::fabs(c1_) > 1e-9 * std::fabs(c0_)))
        throw MeasureError("the ring period does not change with code");
}

double DelayFit::delay(double code) const {
    double x = code - centre_;
    return c0_ + c1_ * x + c2_ * x * x;
}

double DelayFit::step(double code) const { return c1_ + 2.0 * c2_ * (code - centre_); }

EdgeDistribution differentiate(std::vector<CdfPoint> cdf) {
    if (cdf.size() < 4)
        throw MeasureError("the distribution needs four or more points");
    for (const auto& point : cdf)
        if (!std::isfinite(point.delay) || !(point.share >= 0 && point.share <= 1))
            throw MeasureError("a distribution point is not a share between 0 and 1");

    std::sort(cdf.begin(), cdf.end(), [](const CdfPoint& a, const CdfPoint& b) { return a.delay < b.delay; });
    for (std::size_t i = 1; i < cdf.size(); ++i)
        if (!(cdf[i].delay > cdf[i - 1].delay))
            throw MeasureError("two points of the distribution share one delay");

    // Turn a falling distribution into a rising one
    if (cdf.back().share < cdf.front().share)
        for (auto& point : cdf)
            point.share = 1.0 - point.share;
    if (cdf.front().share > 0.1 || cdf.back().share < 0.9)
        throw MeasureError("the sweep does not cover the distribution: its ends are at " +
                           std::to_string(cdf.front().share) + " and " + std::to_string(cdf.back().share));

    // Moments of the derivative, one bin between each pair of points
    double mass = 0, first = 0, second = 0;
    for (std::size_t i = 1; i < cdf.size(); ++i) {
        double weight = cdf[i].share - cdf[i - 1].share;
        double middle = 0.5 * (cdf[i].delay + cdf[i - 1].delay);
        mass += weight;
        first += weight * middle;
        second += weight * middle * middle;
    }
    if (!(mass > 0))
        throw MeasureError("the distribution has no mass");
    double mean = first / mass;
    double variance = second / mass - mean * mean;
    return {mean, std::sqrt(std::max(variance, 0.0))};
}

}  // namespace weylock
