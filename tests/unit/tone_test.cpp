// Tone fit tests

#include "tone.hpp"

#include <gtest/gtest.h>

#include <cmath>

using namespace weylock;

namespace {

constexpr double pi = 3.14159265358979323846;

// Offset, drift and two sines, sampled every 10 ps for 1 us
Trace two_tones(double first, double second) {
    Trace trace;
    for (int i = 0; i <= 100000; ++i) {
        double t = i * 10e-12;
        trace.time.push_back(t);
        trace.value.push_back(1.45 + 2e3 * t + first * std::sin(2 * pi * 2e6 * t + 0.3) +
                              second * std::sin(2 * pi * 10e6 * t - 1.1));
    }
    return trace;
}

// Rising edges of a clock whose frequency swings by `swing` Hz at `rate` Hz about `centre`
std::vector<double> modulated_edges(double centre, double swing, double rate, double stop) {
    std::vector<double> edges;
    double phase = 0, t = 0, step = 1e-12;
    while (t < stop) {
        double before = phase;
        phase += (centre + swing * std::sin(2 * pi * rate * t)) * step;
        if (std::floor(phase) > std::floor(before))
            edges.push_back(t + step * (std::floor(phase) - before) / (phase - before));
        t += step;
    }
    return edges;
}

}  // namespace

TEST(Tone, KnownAmplitudesAndPhases) {
    auto tones = fit_tones(two_tones(20e-3, 1e-3), {2e6, 10e6}, 0, 1e-6);
    ASSERT_EQ(tones.size(), 2u);
    EXPECT_NEAR(tones[0].amplitude, 20e-3, 1e-7);
    EXPECT_NEAR(tones[0].phase, 0.3, 1e-4);
    EXPECT_NEAR(tones[1].amplitude, 1e-3, 1e-7);
    EXPECT_NEAR(tones[1].phase, -1.1, 1e-3);
}

TEST(Tone, UnequalTonesInBothOrders) {
    auto small_first = fit_tones(two_tones(1e-3, 20e-3), {2e6, 10e6}, 0, 1e-6);
    EXPECT_NEAR(small_first[0].amplitude, 1e-3, 1e-7);
    EXPECT_NEAR(small_first[1].amplitude, 20e-3, 1e-7);
    auto swapped = fit_tones(two_tones(1e-3, 20e-3), {10e6, 2e6}, 0, 1e-6);
    EXPECT_NEAR(swapped[0].amplitude, 20e-3, 1e-7);
    EXPECT_NEAR(swapped[1].amplitude, 1e-3, 1e-7);
}

TEST(Tone, FrequencyModulationOfEdges) {
    // 800 MHz swung by 4 MHz at 10 MHz, and a second tone that is absent
    auto edges = modulated_edges(800e6, 4e6, 10e6, 1.2e-6);
    auto tones = frequency_tones(edges, {2e6, 10e6}, 0.1e-6, 1.1e-6);
    EXPECT_NEAR(tones[1].amplitude, 4e6, 0.02 * 4e6);
    EXPECT_LT(tones[0].amplitude, 0.05e6);
}

TEST(Tone, RefusesShortWindowsAndBadInput) {
    auto trace = two_tones(20e-3, 1e-3);
    EXPECT_THROW(fit_tones(trace, {2e6}, 0, 0.4e-6), MeasureError);
    EXPECT_THROW(fit_tones(trace, {10e6, 10.5e6}, 0, 1e-6), MeasureError);
    EXPECT_THROW(fit_tones(trace, {}, 0, 1e-6), MeasureError);
    EXPECT_THROW(fit_tones(trace, {-2e6}, 0, 1e-6), MeasureError);
    EXPECT_THROW(fit_tones(trace, {2e6}, 1e-6, 0), MeasureError);
    trace.value[500] = std::nan("");
    EXPECT_THROW(fit_tones(trace, {2e6}, 0, 1e-6), MeasureError);
    EXPECT_THROW(frequency_tones({1e-9}, {2e6}, 0, 1e-6), MeasureError);
}
