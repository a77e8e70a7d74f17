// Monitor calibration and distribution tests

#include "monitor.hpp"

#include "waveform.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <random>

using namespace weylock;

namespace {

// Share of edges earlier than each delay, for a fixed set of displacements
std::vector<CdfPoint> sampled(const std::vector<double>& displacements, double first, double step, int codes) {
    std::vector<CdfPoint> cdf;
    for (int code = 0; code < codes; ++code) {
        double delay = first + code * step;
        int ones = 0;
        for (double d : displacements)
            ones += d < delay;
        cdf.push_back({delay, double(ones) / displacements.size()});
    }
    return cdf;
}

std::vector<double> gaussian(double mean, double sigma, int count) {
    std::mt19937 generator(7);
    std::normal_distribution<double> normal(0, 1);
    std::vector<double> values;
    for (int i = 0; i < count; ++i)
        values.push_back(normal(generator));
    // Normalise to exactly the mean and sigma
    double m = 0, s = 0;
    for (double v : values)
        m += v / count;
    for (double v : values)
        s += (v - m) * (v - m) / count;
    for (double& v : values)
        v = mean + sigma * (v - m) / std::sqrt(s);
    return values;
}

}  // namespace

TEST(Monitor, RecoversKnownSigma) {
    auto edges = gaussian(0, 10, 4000);
    auto result = differentiate(sampled(edges, -40, 1, 81));
    EXPECT_NEAR(result.sigma, 10, 0.3);
    EXPECT_NEAR(result.mean, 0, 0.3);
}

TEST(Monitor, MeanFollowsTheSignOfTheShift) {
    auto later = differentiate(sampled(gaussian(6, 10, 4000), -40, 1, 81));
    auto earlier = differentiate(sampled(gaussian(-6, 10, 4000), -40, 1, 81));
    EXPECT_NEAR(later.mean, 6, 0.3);
    EXPECT_NEAR(earlier.mean, -6, 0.3);
}

TEST(Monitor, FallingDistributionGivesTheSameSigma) {
    auto cdf = sampled(gaussian(0, 5, 4000), -20, 0.5, 81);
    for (auto& point : cdf)
        point.share = 1 - point.share;
    EXPECT_NEAR(differentiate(cdf).sigma, 5, 0.2);
}

TEST(Monitor, TruncatedSweepFails) {
    auto edges = gaussian(0, 10, 4000);
    EXPECT_THROW(differentiate(sampled(edges, -5, 1, 16)), MeasureError);
    EXPECT_THROW(differentiate({{0, 0}, {1, 0.5}, {1, 1}, {2, 1}}), MeasureError);
    EXPECT_THROW(differentiate({{0, 0}, {1, 0.5}, {2, 1.5}, {3, 1}}), MeasureError);
}

TEST(Monitor, FitGivesHalfTheRingPeriod) {
    // Chain delay 600 ps plus 3 ps a code; the ring period is twice that
    std::vector<int> codes;
    std::vector<double> periods;
    for (int code = 40; code < 56; ++code) {
        codes.push_back(code);
        periods.push_back(2 * (600e-12 + 3e-12 * code));
    }
    DelayFit fit(codes, periods);
    EXPECT_NEAR(fit.step(48), 3e-12, 1e-15);
    EXPECT_NEAR(fit.delay(50) - fit.delay(40), 30e-12, 1e-15);
}

TEST(Monitor, FitFollowsACurvedLaw) {
    // Delay inversely proportional to current, as in a starved chain
    std::vector<int> codes;
    std::vector<double> periods;
    auto law = [](double code) { return 400e-12 * 64.0 / (32.0 + code); };
    for (int code = 20; code < 36; ++code) {
        codes.push_back(code);
        periods.push_back(2 * law(code));
    }
    DelayFit fit(codes, periods);
    double exact = (law(28.01) - law(27.99)) / 0.02;
    EXPECT_NEAR(fit.step(28), exact, std::fabs(exact) * 0.02);
    EXPECT_LT(fit.step(28), 0);
}

TEST(Monitor, FitRefusesBadInput) {
    EXPECT_THROW(DelayFit({1, 2, 3}, {1e-9, 2e-9, 3e-9}), MeasureError);
    EXPECT_THROW(DelayFit({1, 2, 3, 4}, {1e-9, 2e-9, 3e-9}), MeasureError);
    EXPECT_THROW(DelayFit({1, 2, 3, 4}, {1e-9, -2e-9, 3e-9, 4e-9}), MeasureError);
    EXPECT_THROW(DelayFit({1, 2, 3, 4}, {1e-9, 1e-9, 1e-9, 1e-9}), MeasureError);
}
