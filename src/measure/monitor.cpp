// Jitter monitor: calibration fit and edge distribution

#include "monitor.hpp"

#include "waveform.hpp"

#include <Eigen/Dense>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>

namespace weylock {

namespace {

constexpr std::size_t neighbours = 5;

std::string text(const char* format, double value) {
    char line[64];
    std::snprintf(line, sizeof line, format, value);
    return line;
}

}  // namespace

DelayFit::DelayFit(const std::vector<int>& codes, const std::vector<double>& ring_periods)
    : codes_(codes) {
    if (codes.size() != ring_periods.size())
        throw MeasureError("the calibration has unequal numbers of codes and periods");
    if (codes.size() < 4)
        throw MeasureError("the calibration fit needs four or more codes");
    for (std::size_t i = 1; i < codes.size(); ++i)
        if (codes[i] <= codes[i - 1])
            throw MeasureError("the calibrated codes do not rise strictly");
    for (double period : ring_periods) {
        if (!(period > 0) || !std::isfinite(period))
            throw MeasureError("a ring period is not a positive number");
        delays_.push_back(0.5 * period);
    }

    // Check that the delay moves one way
    double total = delays_.back() - delays_.front();
    if (!(std::fabs(total) > 1e-9 * std::fabs(delays_.front())))
        throw MeasureError("the ring period does not change with code");
    direction_ = total > 0 ? 1 : -1;
    for (std::size_t i = 0; i < codes_.size(); ++i) {
        double slope = step(codes_[i]);
        if (!(slope * direction_ > 0))
            throw MeasureError("the chain delay turns back near code " + std::to_string(codes_[i]));
    }
}

DelayFit::Local DelayFit::local(double code) const {
    // Take the nearest calibrated codes
    std::size_t count = std::min(neighbours, codes_.size());
    std::ptrdiff_t nearest = std::lower_bound(codes_.begin(), codes_.end(), code) - codes_.begin();
    if (nearest == std::ptrdiff_t(codes_.size()) || (nearest > 0 && code - codes_[nearest - 1] < codes_[nearest] - code))
        --nearest;
    std::ptrdiff_t first = std::clamp<std::ptrdiff_t>(nearest - std::ptrdiff_t(count / 2), 0,
                                                      std::ptrdiff_t(codes_.size() - count));

    // Fit a quadratic about their centre
    Local fit{0, 0, 0, 0};
    for (std::size_t i = 0; i < count; ++i)
        fit.centre += codes_[first + i] / double(count);
    Eigen::MatrixXd basis(count, 3);
    Eigen::VectorXd delay(count);
    for (std::size_t i = 0; i < count; ++i) {
        double x = codes_[first + i] - fit.centre;
        basis(i, 0) = 1.0;
        basis(i, 1) = x;
        basis(i, 2) = x * x;
        delay(i) = delays_[first + i];
    }
    Eigen::Vector3d solved = basis.colPivHouseholderQr().solve(delay);
    fit.c0 = solved(0);
    fit.c1 = solved(1);
    fit.c2 = solved(2);
    return fit;
}

double DelayFit::delay(double code) const {
    auto fit = local(code);
    double x = code - fit.centre;
    return fit.c0 + fit.c1 * x + fit.c2 * x * x;
}

double DelayFit::step(double code) const {
    auto fit = local(code);
    return fit.c1 + 2.0 * fit.c2 * (code - fit.centre);
}

ChainDelay::ChainDelay(const std::vector<int>& codes, const std::vector<double>& ring_periods, double first_period,
                       double last_period)
    : fit_(codes, ring_periods), first_(codes.front()), last_(codes.back()) {
    if (first_ < 0 || last_ > highest_monitor_code)
        throw MeasureError("a calibrated code lies outside 0 to 127");
    if (!(first_period > 0) || !(last_period > 0) || !std::isfinite(first_period) || !std::isfinite(last_period))
        throw MeasureError("a ring period at the chain's ends is not a positive number");
    first_delay_ = 0.5 * first_period;
    last_delay_ = 0.5 * last_period;
    for (int code = 1; code <= highest_monitor_code; ++code)
        if (!(delay(code) > delay(code - 1)))
            throw MeasureError("the chain's delay does not rise from code " + std::to_string(code - 1) + " to " +
                               std::to_string(code));
}

double ChainDelay::delay(int code) const {
    if (code < 0 || code > highest_monitor_code)
        throw MeasureError("code " + std::to_string(code) + " lies outside 0 to 127");
    if (code < first_)
        return first_delay_ + (fit_.delay(first_) - first_delay_) * code / first_;
    if (code > last_)
        return last_delay_ + (fit_.delay(last_) - last_delay_) * (highest_monitor_code - code) /
                                 (highest_monitor_code - last_);
    return fit_.delay(code);
}

std::vector<CdfPoint> sweep_points(const std::vector<int>& codes, const std::vector<int>& ones, int samples,
                                   const ChainDelay& chain) {
    if (codes.empty() || codes.size() != ones.size())
        throw MeasureError("a sweep needs one count of ones for each of its codes");
    if (samples < 1)
        throw MeasureError("each reading of a sweep needs one or more samples");
    std::vector<CdfPoint> points;
    int readings = 0;
    for (std::size_t i = 0; i < codes.size(); ++i) {
        if (ones[i] < 0 || ones[i] > samples)
            throw MeasureError("a count of ones lies outside 0 to " + std::to_string(samples));
        if (i > 0 && codes[i] < codes[i - 1])
            throw MeasureError("the sweep's codes fall at point " + std::to_string(i));

        // Start a point at each new code, and average the readings of one code
        if (i == 0 || codes[i] != codes[i - 1]) {
            points.push_back({chain.delay(codes[i]), 0});
            readings = 0;
        }
        ++readings;
        auto& share = points.back().share;
        share += (double(ones[i]) / samples - share) / readings;
    }
    return points;
}

EdgeDistribution differentiate(const std::vector<CdfPoint>& cdf, int samples) {
    if (samples < 1)
        throw MeasureError("each point of the distribution needs one or more samples");
    if (cdf.size() < 4)
        throw MeasureError("the distribution needs four or more points");
    for (const auto& point : cdf)
        if (!std::isfinite(point.delay) || !(point.share >= 0 && point.share <= 1))
            throw MeasureError("a distribution point is not a finite delay with a share between 0 and 1");
    for (std::size_t i = 1; i < cdf.size(); ++i)
        if (!(cdf[i].delay > cdf[i - 1].delay))
            throw MeasureError("the delays of the distribution do not rise strictly");

    // Refuse a fall beyond one count
    const double count = 1.0 / samples;
    const double slack = 1e-9;
    for (std::size_t i = 1; i < cdf.size(); ++i)
        if (cdf[i].share < cdf[i - 1].share - count - slack)
            throw MeasureError("the distribution falls by more than one count at point " +
                               std::to_string(i));

    // Refuse ends off the plateaus. A count short at either end is the set's extreme edge
    // missed, which takes 14 to 21% off a 32-edge sigma, so the ends get no tolerance.
    if (cdf.front().share > slack || cdf.back().share < 1 - slack)
        throw MeasureError("the sweep does not reach both plateaus: its ends are at " +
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
    if (!(mass > 0.5))
        throw MeasureError("the distribution has no mass");
    double mean = first / mass;
    double variance = second / mass - mean * mean;
    return {mean, std::sqrt(std::max(variance, 0.0))};
}

std::vector<double> undisplaced_leads(const std::vector<std::vector<LeadSample>>& codes) {
    if (codes.empty())
        throw MeasureError("the lead fit needs one or more codes");

    // Take each code's means
    std::vector<double> mean_displacement, mean_lead;
    for (std::size_t i = 0; i < codes.size(); ++i) {
        if (codes[i].empty())
            throw MeasureError("code " + std::to_string(i) + " of the lead fit has no cycle");
        double displacement = 0, lead = 0;
        for (const auto& sample : codes[i]) {
            if (!std::isfinite(sample.displacement) || !std::isfinite(sample.lead))
                throw MeasureError("a lead sample is not a pair of finite numbers");
            displacement += sample.displacement / codes[i].size();
            lead += sample.lead / codes[i].size();
        }
        mean_displacement.push_back(displacement);
        mean_lead.push_back(lead);
    }

    // Fit the common slope within codes
    double covariance = 0, variance = 0;
    for (std::size_t i = 0; i < codes.size(); ++i)
        for (const auto& sample : codes[i]) {
            double displacement = sample.displacement - mean_displacement[i];
            covariance += displacement * (sample.lead - mean_lead[i]);
            variance += displacement * displacement;
        }
    if (!(variance > 0))
        throw MeasureError("the displacements do not spread within any code of the lead fit");
    double slope = covariance / variance;

    std::vector<double> leads;
    for (std::size_t i = 0; i < codes.size(); ++i)
        leads.push_back(mean_lead[i] - slope * mean_displacement[i]);
    return leads;
}

void check_mean(const EdgeDistribution& found, double expected, double tolerance) {
    if (!std::isfinite(found.mean) || !std::isfinite(expected) || !(tolerance > 0))
        throw MeasureError("the mean check needs finite values");
    if (std::fabs(found.mean - expected) > tolerance)
        throw MeasureError("the recovered mean is " + text("%.4g", found.mean) + " where " + text("%.4g", expected) +
                           " was applied");
}

}  // namespace weylock
