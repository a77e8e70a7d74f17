// Monitor calibration and distribution tests

#include "monitor.hpp"

#include "waveform.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <random>
#include <string>

using namespace weylock;

namespace {

constexpr int sweep_codes = 16;
constexpr int set_size = 32;

// Share of ones at each delay, where the latch reads one for an edge that comes first
std::vector<CdfPoint> sampled(const std::vector<double>& edges, const std::vector<double>& delays) {
    std::vector<CdfPoint> cdf;
    for (double delay : delays) {
        int ones = 0;
        for (double edge : edges)
            ones += edge < delay;
        cdf.push_back({delay, double(ones) / edges.size()});
    }
    return cdf;
}

// Sixteen delays from the last all-zeros delay to the first all-ones one, as the bench spaces its codes
std::vector<double> spread(const std::vector<double>& edges, double step) {
    auto [low, high] = std::minmax_element(edges.begin(), edges.end());
    double first = step * std::floor(*low / step);
    double last = step * std::ceil(*high / step);
    std::vector<double> delays;
    for (int i = 0; i < sweep_codes; ++i)
        delays.push_back(first + (last - first) * i / (sweep_codes - 1));
    return delays;
}

std::vector<double> normalised(std::vector<double> values, double mean, double sigma) {
    double m = 0, s = 0;
    for (double v : values)
        m += v / values.size();
    for (double v : values)
        s += (v - m) * (v - m) / values.size();
    for (double& v : values)
        v = mean + sigma * (v - m) / std::sqrt(s);
    return values;
}

// The bench's own displacement set in ps
std::vector<double> committed_set() {
    std::ifstream file(std::string(WEYLOCK_SOURCE_DIR) + "/tests/cases/monitor_displacements.txt");
    std::vector<double> values;
    for (std::string line; std::getline(file, line);)
        if (!line.empty() && line[0] != '#')
            values.push_back(parse_number(line, "monitor_displacements.txt"));
    return values;
}

std::vector<double> scaled(const std::vector<double>& set, double mean, double sigma) {
    std::vector<double> values;
    for (double v : set)
        values.push_back(mean + v * sigma / 10.0);
    return values;
}

void report(const std::string& what, const EdgeDistribution& found, double mean, double sigma) {
    std::printf("  %s: mean error %+.3f ps, sigma error %+.2f%%\n", what.c_str(), found.mean - mean,
                100.0 * (found.sigma - sigma) / sigma);
}

}  // namespace

TEST(Monitor, CommittedSetIsExact) {
    auto set = committed_set();
    ASSERT_EQ(set.size(), std::size_t(set_size));
    auto same = normalised(set, 0, 10);
    for (std::size_t i = 0; i < set.size(); ++i)
        EXPECT_NEAR(set[i], same[i], 1e-5);
}

TEST(Monitor, RecoversSigmaAndMeanAcrossTheRange) {
    auto set = committed_set();
    for (double sigma : {5.0, 10.0, 20.0})
        for (double mean : {-150.0, 0.0, 150.0}) {
            auto edges = scaled(set, mean, sigma);
            auto found = differentiate(sampled(edges, spread(edges, 1.0)), set_size);
            report("sigma " + std::to_string(int(sigma)) + " ps at " + std::to_string(int(mean)) + " ps", found,
                   mean, sigma);
            EXPECT_NEAR(found.mean, mean, 0.1 * sigma);
            EXPECT_NEAR(found.sigma, sigma, 0.08 * sigma);
        }
}

TEST(Monitor, RecoversALargeGaussianSet) {
    std::mt19937 generator(7);
    std::normal_distribution<double> normal(0, 1);
    std::vector<double> values(4000);
    for (double& v : values)
        v = normal(generator);
    auto edges = normalised(values, 20, 10);
    std::vector<double> delays;
    for (double delay = -30; delay <= 70; delay += 1)
        delays.push_back(delay);
    auto found = differentiate(sampled(edges, delays), 4000);
    report("4000 Gaussian edges, 1 ps steps", found, 20, 10);
    EXPECT_NEAR(found.mean, 20, 0.1);
    EXPECT_NEAR(found.sigma, 10, 0.2);
}

TEST(Monitor, RecoversASkewedSet) {
    // Exponential edges with mean 10 ps, sigma 10 ps and a long late tail
    std::mt19937 generator(11);
    std::exponential_distribution<double> tail(1.0);
    std::vector<double> values(set_size);
    for (double& v : values)
        v = tail(generator);
    auto edges = normalised(values, 10, 10);
    auto found = differentiate(sampled(edges, spread(edges, 1.0)), set_size);
    report("skewed set", found, 10, 10);
    EXPECT_NEAR(found.mean, 10, 1.0);
    EXPECT_NEAR(found.sigma, 10, 0.8);
}

TEST(Monitor, CommittedSetAtTheChainStep) {
    // 16 codes at a 3.7 ps step cover the set plateau to plateau
    auto set = committed_set();
    auto found = differentiate(sampled(set, spread(set, 3.7)), set_size);
    report("committed set at 3.7 ps a code", found, 0, 10);
    EXPECT_NEAR(found.mean, 0, 1.0);
    EXPECT_NEAR(found.sigma, 10, 0.8);
}

TEST(Monitor, InverseCurrentChain) {
    // Delay proportional to 1/(I0 + k code) over a strongly curved range
    auto chain = [](double code) { return 25600.0 / (32.0 + code); };
    std::vector<int> codes;
    std::vector<double> periods;
    for (int i = 0; i < sweep_codes; ++i) {
        codes.push_back(10 + 3 * i);
        periods.push_back(2 * chain(codes.back()));
    }
    DelayFit fit(codes, periods);
    double worst = 0, between = 0;
    for (int code : codes)
        worst = std::max(worst, std::fabs(fit.delay(code) - chain(code)));
    for (int code = codes.front(); code <= codes.back(); ++code)
        between = std::max(between, std::fabs(fit.delay(code) - chain(code)));
    std::printf("  1/I chain from %.0f to %.0f ps: worst delay error %.3f ps at the calibrated codes, %.3f ps between\n",
                chain(codes.front()), chain(codes.back()), worst, between);
    EXPECT_LT(worst, 0.5);
    EXPECT_LT(between, 2.0);
    EXPECT_EQ(fit.direction(), -1);
    double exact = (chain(40.01) - chain(39.99)) / 0.02;
    EXPECT_NEAR(fit.step(40), exact, 0.03 * std::fabs(exact));

    // Read in code order, the delays fall and the distribution is refused
    auto set = scaled(committed_set(), chain(55), 10);
    std::vector<CdfPoint> cdf;
    for (int code : codes) {
        int ones = 0;
        for (double edge : set)
            ones += edge < chain(code);
        cdf.push_back({fit.delay(code), double(ones) / set_size});
    }
    EXPECT_THROW(differentiate(cdf, set_size), MeasureError);
}

TEST(Monitor, InverseCurrentChainSweep) {
    // Sixteen codes between the plateaus of the committed set on a 1/I chain
    auto chain = [](double code) { return 10000.0 / (20.0 + code); };
    auto set = scaled(committed_set(), chain(64), 10);
    std::vector<int> codes;
    for (int i = 0; i < sweep_codes; ++i)
        codes.push_back(44 + 4 * i);
    ASSERT_LT(chain(codes.back()), *std::min_element(set.begin(), set.end()));
    ASSERT_GT(chain(codes.front()), *std::max_element(set.begin(), set.end()));
    std::vector<double> periods;
    for (int code : codes)
        periods.push_back(2 * chain(code));
    DelayFit fit(codes, periods);

    // Delay falls with code, so read the codes downwards
    std::vector<CdfPoint> cdf;
    for (int i = sweep_codes - 1; i >= 0; --i) {
        int ones = 0;
        for (double edge : set)
            ones += edge < chain(codes[i]);
        cdf.push_back({fit.delay(codes[i]), double(ones) / set_size});
    }
    auto found = differentiate(cdf, set_size);
    report("committed set on a 1/I chain", found, chain(64), 10);
    EXPECT_NEAR(found.sigma, 10, 0.8);
    EXPECT_NO_THROW(check_mean(found, chain(64), 2.0));
}

TEST(Monitor, TruncatedSweepFails) {
    auto set = committed_set();
    auto delays = spread(set, 1.0);

    // Cut off at the late end, at the early end, and at shares 0.1 and 0.9
    auto cdf = sampled(set, delays);
    auto early = std::find_if(cdf.begin(), cdf.end(), [](const CdfPoint& p) { return p.share > 0.1; });
    auto late = std::find_if(cdf.begin(), cdf.end(), [](const CdfPoint& p) { return p.share > 0.9; });
    EXPECT_NO_THROW(differentiate(cdf, set_size));
    EXPECT_THROW(differentiate({early, cdf.end()}, set_size), MeasureError);
    EXPECT_THROW(differentiate({cdf.begin(), late}, set_size), MeasureError);
    std::vector<double> inner;
    for (int i = 0; i < sweep_codes; ++i)
        inner.push_back(-12.8 + 25.6 * i / (sweep_codes - 1));
    EXPECT_THROW(differentiate(sampled(set, inner), set_size), MeasureError);
}

TEST(Monitor, SweepOneCountShortIsRefused) {
    auto set = committed_set();
    std::sort(set.begin(), set.end());

    // Spread sixteen delays between two sorted edges of the set
    auto between = [&](std::size_t low, std::size_t high) {
        double first = 0.5 * (set[low] + set[low + 1]);
        double last = 0.5 * (set[high - 1] + set[high]);
        std::vector<double> delays;
        for (int i = 0; i < sweep_codes; ++i)
            delays.push_back(first + (last - first) * i / (sweep_codes - 1));
        return sampled(set, delays);
    };

    // Check that the full sweep passes
    auto full = sampled(set, spread(set, 1.0));
    ASSERT_EQ(full.front().share, 0.0);
    ASSERT_EQ(full.back().share, 1.0);
    EXPECT_NO_THROW(differentiate(full, set_size));

    // Miss the earliest edge, the latest edge, and both
    auto early = between(0, set_size - 1);
    early.back() = full.back();
    EXPECT_EQ(early.front().share, 1.0 / set_size);
    EXPECT_THROW(differentiate(early, set_size), MeasureError);

    auto late = between(0, set_size - 1);
    late.front() = full.front();
    EXPECT_EQ(late.back().share, 1.0 - 1.0 / set_size);
    EXPECT_THROW(differentiate(late, set_size), MeasureError);

    auto both = between(0, set_size - 1);
    EXPECT_THROW(differentiate(both, set_size), MeasureError);
}

TEST(Monitor, SwappedDelaySignIsCaught) {
    auto edges = scaled(committed_set(), 150, 10);
    auto cdf = sampled(edges, spread(edges, 1.0));

    // Negated delays come in falling order
    auto swapped = cdf;
    for (auto& point : swapped)
        point.delay = -point.delay;
    EXPECT_THROW(differentiate(swapped, set_size), MeasureError);

    // Sorted again they fall from one to zero
    std::reverse(swapped.begin(), swapped.end());
    EXPECT_THROW(differentiate(swapped, set_size), MeasureError);

    // With the shares turned over too, the sigma survives and only the mean shows the swap
    for (auto& point : swapped)
        point.share = 1.0 - point.share;
    auto found = differentiate(swapped, set_size);
    report("swapped delay axis", found, 150, 10);
    EXPECT_NEAR(found.sigma, 10, 0.8);
    EXPECT_NEAR(found.mean, -150, 1.0);
    EXPECT_THROW(check_mean(found, 150, 10), MeasureError);
    EXPECT_NO_THROW(check_mean(differentiate(cdf, set_size), 150, 10));
}

TEST(Monitor, OneCountOutOfOrderIsAccepted) {
    std::vector<CdfPoint> cdf{{0, 0}, {1, 0}, {2, 0.25}, {3, 0.21875}, {4, 0.75}, {5, 1}, {6, 1}};
    EXPECT_NO_THROW(differentiate(cdf, set_size));
    cdf[3].share = 0.1875;
    EXPECT_THROW(differentiate(cdf, set_size), MeasureError);
}

TEST(Monitor, GarbledDistributionFails) {
    const std::vector<CdfPoint> good{{0, 0}, {1, 0.25}, {2, 0.5}, {3, 0.75}, {4, 1}};
    EXPECT_NO_THROW(differentiate(good, set_size));

    // Unsorted, repeated and non-finite delays
    EXPECT_THROW(differentiate({{0, 0}, {2, 0.25}, {1, 0.5}, {3, 0.75}, {4, 1}}, set_size), MeasureError);
    EXPECT_THROW(differentiate({{0, 0}, {1, 0.25}, {1, 0.5}, {3, 0.75}, {4, 1}}, set_size), MeasureError);
    EXPECT_THROW(differentiate({{0, 0}, {NAN, 0.25}, {2, 0.5}, {3, 0.75}, {4, 1}}, set_size), MeasureError);
    EXPECT_THROW(differentiate({{0, 0}, {1, 0.25}, {INFINITY, 0.5}, {3, 0.75}, {4, 1}}, set_size), MeasureError);

    // Shares outside 0 to 1, not finite, or alternating
    EXPECT_THROW(differentiate({{0, 0}, {1, 0.25}, {2, 1.5}, {3, 0.75}, {4, 1}}, set_size), MeasureError);
    EXPECT_THROW(differentiate({{0, 0}, {1, NAN}, {2, 0.5}, {3, 0.75}, {4, 1}}, set_size), MeasureError);
    EXPECT_THROW(differentiate({{0, 0}, {1, 1}, {2, 0}, {3, 1}, {4, 0}, {5, 1}}, set_size), MeasureError);

    // Too few points or no samples
    EXPECT_THROW(differentiate({{0, 0}, {1, 0.5}, {2, 1}}, set_size), MeasureError);
    EXPECT_THROW(differentiate({}, set_size), MeasureError);
    EXPECT_THROW(differentiate(good, 0), MeasureError);
}

TEST(Monitor, FitGivesHalfTheRingPeriod) {
    // Chain delay of 600 ps plus 3 ps a code, and a ring period of twice that
    std::vector<int> codes;
    std::vector<double> periods;
    for (int code = 40; code < 56; ++code) {
        codes.push_back(code);
        periods.push_back(2 * (600e-12 + 3e-12 * code));
    }
    DelayFit fit(codes, periods);
    EXPECT_NEAR(fit.step(48), 3e-12, 1e-15);
    EXPECT_NEAR(fit.delay(50) - fit.delay(40), 30e-12, 1e-15);
    EXPECT_NEAR(fit.delay(44), 600e-12 + 3e-12 * 44, 1e-15);
    EXPECT_EQ(fit.direction(), 1);
}

TEST(Monitor, FitSmoothsCountingNoise) {
    // Half a count of 1 ps of delay on each code, at a 3.7 ps step
    std::mt19937 generator(3);
    std::uniform_real_distribution<double> noise(-0.5e-12, 0.5e-12);
    std::vector<int> codes;
    std::vector<double> periods;
    for (int i = 0; i < sweep_codes; ++i) {
        codes.push_back(56 + i);
        periods.push_back(2 * (1.2e-9 + 3.7e-12 * codes.back() + noise(generator)));
    }
    DelayFit fit(codes, periods);
    double worst = 0;
    for (int code : codes)
        worst = std::max(worst, std::fabs(fit.delay(code) - (1.2e-9 + 3.7e-12 * code)));
    std::printf("  counting noise of 0.5 ps: worst delay error %.3f ps\n", worst * 1e12);
    EXPECT_LT(worst, 0.5e-12);
}

TEST(Monitor, FitRefusesBadInput) {
    EXPECT_THROW(DelayFit({1, 2, 3}, {1e-9, 2e-9, 3e-9}), MeasureError);
    EXPECT_THROW(DelayFit({1, 2, 3, 4}, {1e-9, 2e-9, 3e-9}), MeasureError);
    EXPECT_THROW(DelayFit({1, 2, 3, 4}, {1e-9, -2e-9, 3e-9, 4e-9}), MeasureError);
    EXPECT_THROW(DelayFit({1, 2, 3, 4}, {1e-9, NAN, 3e-9, 4e-9}), MeasureError);
    EXPECT_THROW(DelayFit({1, 2, 3, 4}, {1e-9, 1e-9, 1e-9, 1e-9}), MeasureError);
    EXPECT_THROW(DelayFit({1, 3, 2, 4}, {1e-9, 2e-9, 3e-9, 4e-9}), MeasureError);
    EXPECT_THROW(DelayFit({1, 2, 2, 4}, {1e-9, 2e-9, 3e-9, 4e-9}), MeasureError);
    EXPECT_THROW(DelayFit({1, 2, 3, 4, 5, 6}, {1e-9, 2e-9, 3e-9, 2e-9, 1e-9, 0.5e-9}), MeasureError);
}

// Ring periods of a chain at 1.18 ns plus 5.5 ps a code, at sixteen codes from first
std::vector<double> linear_periods(int first, std::vector<int>& codes) {
    std::vector<double> periods;
    for (int i = 0; i < sweep_codes; ++i) {
        codes.push_back(first + i);
        periods.push_back(2 * (1.18e-9 + 5.5e-12 * codes.back()));
    }
    return periods;
}

TEST(Monitor, ChainDelayAtEveryCode) {
    // A straight chain gives its own delay at every code, inside the sweep and beyond it
    std::vector<int> codes;
    auto periods = linear_periods(60, codes);
    ChainDelay chain(codes, periods, 2 * 1.18e-9, 2 * (1.18e-9 + 5.5e-12 * 127));
    for (int code : {0, 1, 30, 59, 60, 67, 75, 76, 100, 127})
        EXPECT_NEAR(chain.delay(code), 1.18e-9 + 5.5e-12 * code, 1e-15) << "code " << code;

    // A sweep that reaches either end needs no line there
    std::vector<int> low_codes;
    auto low_periods = linear_periods(0, low_codes);
    ChainDelay low(low_codes, low_periods, low_periods.front(), 2 * (1.18e-9 + 5.5e-12 * 127));
    EXPECT_NEAR(low.delay(0), 1.18e-9, 1e-15);
    EXPECT_NEAR(low.delay(90), 1.18e-9 + 5.5e-12 * 90, 1e-15);
    std::vector<int> high_codes;
    auto high_periods = linear_periods(112, high_codes);
    ChainDelay high(high_codes, high_periods, 2 * 1.18e-9, high_periods.back());
    EXPECT_NEAR(high.delay(127), 1.18e-9 + 5.5e-12 * 127, 1e-15);
    EXPECT_NEAR(high.delay(20), 1.18e-9 + 5.5e-12 * 20, 1e-15);
}

TEST(Monitor, ChainDelayRefusesFallingOrGarbledInput) {
    std::vector<int> codes;
    auto periods = linear_periods(60, codes);
    const double first = 2 * 1.18e-9, last = 2 * (1.18e-9 + 5.5e-12 * 127);

    // A chain that falls with the code, and ends that turn the line back
    auto falling = periods;
    std::reverse(falling.begin(), falling.end());
    EXPECT_THROW(ChainDelay(codes, falling, last, first), MeasureError);
    EXPECT_THROW(ChainDelay(codes, periods, last, last), MeasureError);
    EXPECT_THROW(ChainDelay(codes, periods, first, first), MeasureError);

    // Ends that are not positive numbers, codes past the chain, a code outside it
    EXPECT_THROW(ChainDelay(codes, periods, NAN, last), MeasureError);
    EXPECT_THROW(ChainDelay(codes, periods, first, -last), MeasureError);
    auto past = codes;
    for (int& code : past)
        code += 70;
    EXPECT_THROW(ChainDelay(past, periods, first, last), MeasureError);
    ChainDelay chain(codes, periods, first, last);
    EXPECT_THROW(chain.delay(128), MeasureError);
    EXPECT_THROW(chain.delay(-1), MeasureError);
}

TEST(Monitor, SweepPointsTakeTheMeanOfARepeatedCode) {
    std::vector<int> codes;
    auto periods = linear_periods(60, codes);
    ChainDelay chain(codes, periods, 2 * 1.18e-9, 2 * (1.18e-9 + 5.5e-12 * 127));

    // Code 62 read twice, unequal in both orders, and code 64 three times
    for (auto ones : {std::vector<int>{0, 8, 24, 64, 64, 68, 128}, std::vector<int>{0, 24, 8, 64, 68, 64, 128}}) {
        auto points = sweep_points({61, 62, 62, 64, 64, 64, 65}, ones, 128, chain);
        ASSERT_EQ(points.size(), 4u);
        EXPECT_NEAR(points[0].share, 0, 1e-12);
        EXPECT_NEAR(points[1].share, 16.0 / 128, 1e-12);
        EXPECT_NEAR(points[2].share, 196.0 / 3 / 128, 1e-12);
        EXPECT_NEAR(points[3].share, 1, 1e-12);
        EXPECT_NEAR(points[1].delay, 1.18e-9 + 5.5e-12 * 62, 1e-15);
        EXPECT_NEAR(points[2].delay, 1.18e-9 + 5.5e-12 * 64, 1e-15);
    }
}

TEST(Monitor, SweepPointsRefuseGarbledInput) {
    std::vector<int> codes;
    auto periods = linear_periods(60, codes);
    ChainDelay chain(codes, periods, 2 * 1.18e-9, 2 * (1.18e-9 + 5.5e-12 * 127));
    EXPECT_THROW(sweep_points({}, {}, 128, chain), MeasureError);
    EXPECT_THROW(sweep_points({61, 62}, {0}, 128, chain), MeasureError);
    EXPECT_THROW(sweep_points({62, 61}, {0, 128}, 128, chain), MeasureError);
    EXPECT_THROW(sweep_points({61, 62}, {0, 129}, 128, chain), MeasureError);
    EXPECT_THROW(sweep_points({61, 62}, {-1, 128}, 128, chain), MeasureError);
    EXPECT_THROW(sweep_points({61, 62}, {0, 128}, 0, chain), MeasureError);
    EXPECT_THROW(sweep_points({61, 130}, {0, 128}, 128, chain), MeasureError);
}

TEST(Monitor, LeadsAtTheUndisplacedEdge) {
    // Leads of 30 + 5 code - 0.2 displacement ps, read at early edges at low codes and late ones at high codes
    std::vector<std::vector<LeadSample>> codes;
    for (int code = 0; code < 4; ++code) {
        codes.emplace_back();
        for (double displacement : {-20.0 + 10 * code, -12.0 + 10 * code, -5.0 + 8 * code})
            codes.back().push_back({displacement, 30 + 5 * code - 0.2 * displacement});
    }
    auto leads = undisplaced_leads(codes);
    ASSERT_EQ(leads.size(), 4u);
    for (int code = 0; code < 4; ++code)
        EXPECT_NEAR(leads[code], 30 + 5 * code, 1e-9);
    std::printf("  leads at the undisplaced edge: %.3f %.3f %.3f %.3f ps\n", leads[0], leads[1], leads[2], leads[3]);

    // The same in the other order of codes and samples
    std::reverse(codes.begin(), codes.end());
    for (auto& code : codes)
        std::reverse(code.begin(), code.end());
    auto reversed = undisplaced_leads(codes);
    for (int code = 0; code < 4; ++code)
        EXPECT_NEAR(reversed[3 - code], 30 + 5 * code, 1e-9);

    // A balanced set gives the plain mean
    std::vector<std::vector<LeadSample>> balanced{{{-1, 10}, {1, 14}}, {{-2, 20}, {2, 21}}};
    auto plain = undisplaced_leads(balanced);
    EXPECT_NEAR(plain[0], 12, 1e-12);
    EXPECT_NEAR(plain[1], 20.5, 1e-12);
}

TEST(Monitor, LeadFitRefusesMissingOrFlatInput) {
    EXPECT_THROW(undisplaced_leads({}), MeasureError);
    EXPECT_THROW(undisplaced_leads({{{0, 1}, {1, 2}}, {}}), MeasureError);
    EXPECT_THROW(undisplaced_leads({{{1, 1}}, {{2, 2}}}), MeasureError);
    EXPECT_THROW(undisplaced_leads({{{0, 1}, {1, NAN}}}), MeasureError);
}
