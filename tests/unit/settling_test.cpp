// Settled level and delay tests

#include "settling.hpp"

#include <gtest/gtest.h>

#include <cmath>

using weylock::MeasureError;
using weylock::Trace;

namespace {

// Exponential approach from zero to level with time constant tau, 1 ns samples
Trace approach(double level, double tau, double stop) {
    Trace trace;
    for (double time = 0; time <= stop + 1e-15; time += 1e-9) {
        trace.time.push_back(time);
        trace.value.push_back(level * (1 - std::exp(-time / tau)));
    }
    return trace;
}

Trace flat(double level, double stop) { return {{0, stop}, {level, level}}; }

}  // namespace

TEST(LargestGap, ReadsTheShortfallOfAnExponential) {
    auto vctrl = approach(1.35, 0.5e-6, 3e-6);
    auto preset = flat(1.35, 3e-6);
    double expected = 1.35 * std::exp(-4.0);
    EXPECT_NEAR(weylock::largest_gap(vctrl, preset, {2e-6}), expected, 1e-4);
}

TEST(LargestGap, TakesTheWorstTimeInEitherOrder) {
    auto vctrl = approach(0.9, 0.5e-6, 3e-6);
    auto preset = flat(0.9, 3e-6);
    double early = 0.9 * std::exp(-2.0);
    EXPECT_NEAR(weylock::largest_gap(vctrl, preset, {1e-6, 2.5e-6}), early, 1e-4);
    EXPECT_NEAR(weylock::largest_gap(vctrl, preset, {2.5e-6, 1e-6}), early, 1e-4);
}

TEST(LargestGap, CountsAnOvershootAsAGap) {
    auto preset = flat(0.45, 3e-6);
    auto above = flat(0.46, 3e-6);
    auto below = flat(0.43, 3e-6);
    EXPECT_NEAR(weylock::largest_gap(above, preset, {1e-6}), 0.01, 1e-12);
    EXPECT_NEAR(weylock::largest_gap(below, preset, {1e-6}), 0.02, 1e-12);
}

TEST(LargestGap, RefusesMissingOrGarbledInput) {
    auto preset = flat(0.9, 3e-6);
    EXPECT_THROW(weylock::largest_gap(preset, preset, {}), MeasureError);
    EXPECT_THROW(weylock::largest_gap(preset, preset, {4e-6}), MeasureError);
    EXPECT_THROW(weylock::largest_gap(preset, preset, {NAN}), MeasureError);
    EXPECT_THROW(weylock::largest_gap(Trace{}, preset, {1e-6}), MeasureError);
    Trace broken{{0, 1e-6, 2e-6}, {0.9, NAN, 0.9}};
    EXPECT_THROW(weylock::largest_gap(broken, preset, {0.5e-6}), MeasureError);
}

TEST(StartError, ReadsTheShortfallAtTheTimeAsked) {
    auto icp = approach(14e-6, 1e-6, 5e-6);
    EXPECT_NEAR(weylock::start_error(icp, 2e-6, 14e-6), std::exp(-2.0), 1e-4);
    EXPECT_NEAR(weylock::start_error(icp, 4e-6, 14e-6), std::exp(-4.0), 1e-4);
}

TEST(StartError, CountsAnOvershoot) {
    auto icp = flat(15.4e-6, 5e-6);
    EXPECT_NEAR(weylock::start_error(icp, 3e-6, 14e-6), 0.1, 1e-9);
}

TEST(StartError, RefusesASourceThatNeverStarted) {
    auto dead = flat(2e-9, 5e-6);
    auto half = approach(14e-6, 10e-6, 5e-6);
    EXPECT_THROW(weylock::start_error(dead, 3e-6, 14e-6), MeasureError);
    EXPECT_THROW(weylock::start_error(half, 3e-6, 14e-6), MeasureError);
}

TEST(StartError, RefusesMissingOrGarbledInput) {
    auto icp = flat(14e-6, 5e-6);
    EXPECT_THROW(weylock::start_error(icp, 6e-6, 14e-6), MeasureError);
    EXPECT_THROW(weylock::start_error(icp, 3e-6, 0), MeasureError);
    EXPECT_THROW(weylock::start_error(icp, 3e-6, NAN), MeasureError);
    EXPECT_THROW(weylock::start_error(Trace{}, 3e-6, 14e-6), MeasureError);
}

TEST(MeanDelay, PairsEachCauseWithTheNextEffect) {
    std::vector<double> causes{10e-9, 30e-9, 50e-9};
    std::vector<double> effects{2e-9, 12.4e-9, 32.5e-9, 52.6e-9};
    EXPECT_NEAR(weylock::mean_delay(causes, effects, 5e-9), 2.5e-9, 1e-15);
}

TEST(MeanDelay, TellsALongerDelayFromAShorterOne) {
    std::vector<double> causes{10e-9, 30e-9};
    double fast = weylock::mean_delay(causes, {12.40e-9, 32.40e-9}, 5e-9);
    double slow = weylock::mean_delay(causes, {12.45e-9, 32.45e-9}, 5e-9);
    EXPECT_NEAR(slow - fast, 50e-12, 1e-16);
}

TEST(MeanDelay, RefusesAMissingOrGarbledEdge) {
    std::vector<double> causes{10e-9, 30e-9};
    EXPECT_THROW(weylock::mean_delay(causes, {12e-9}, 5e-9), MeasureError);
    EXPECT_THROW(weylock::mean_delay(causes, {12e-9, 39e-9}, 5e-9), MeasureError);
    EXPECT_THROW(weylock::mean_delay(causes, {32e-9, 12e-9}, 5e-9), MeasureError);
    EXPECT_THROW(weylock::mean_delay({30e-9, 10e-9}, {12e-9, 32e-9}, 5e-9), MeasureError);
    EXPECT_THROW(weylock::mean_delay(causes, {12e-9, NAN}, 5e-9), MeasureError);
    EXPECT_THROW(weylock::mean_delay({}, {12e-9}, 5e-9), MeasureError);
}
