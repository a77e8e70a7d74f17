// Phase-step comparison tests

#include "step_compare.hpp"

#include "waveform.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <limits>

using namespace weylock;

namespace {

// Charge-pump loop at N=16 sampled once a reference cycle. Each cycle the error pumps a charge
// onto C2, which shares it with C1 through R1, and the VCO turns vctrl into phase.
std::vector<double> loop_step(double step, int cycles, double pump = 14e-6) {
    const double r1 = 21.8e3, c1 = 32e-12, c2 = 1.6e-12, kvco = 370e6, vco_hz = 800e6, period = 20e-9;
    const double tau = r1 * c1 * c2 / (c1 + c2);
    double v1 = 0, v2 = 0, error = step;
    std::vector<double> errors{error};
    for (int cycle = 1; cycle < cycles; ++cycle) {
        v2 += pump * error / c2;
        double charge = c1 * v1 + c2 * v2;
        double settled = charge / (c1 + c2);
        double excess = v2 - settled;
        double area = settled * period + excess * tau * (1 - std::exp(-period / tau));
        v2 = settled + excess * std::exp(-period / tau);
        v1 = (charge - c2 * v2) / c1;
        error -= kvco * area / vco_hz;
        errors.push_back(error);
    }
    return errors;
}

std::vector<double> negated(std::vector<double> errors) {
    for (double& error : errors)
        error = -error;
    return errors;
}

}  // namespace

TEST(StepCompare, KnownDifference) {
    std::vector<double> model{100e-12, 80e-12, 60e-12, 40e-12};
    std::vector<double> measured{100e-12, 83e-12, 55e-12, 40e-12};
    EXPECT_NEAR(step_difference_pct(measured, model, 100e-12), 5.0, 1e-9);
    EXPECT_NEAR(step_difference_pct(model, measured, 100e-12), 5.0, 1e-9);
    EXPECT_NEAR(step_difference_pct(measured, model, -100e-12), 5.0, 1e-9);
}

TEST(StepCompare, WorstCycleInBothOrders) {
    std::vector<double> model{1e-9, 0.5e-9, 0.2e-9};
    EXPECT_NEAR(step_difference_pct({1.3e-9, 0.5e-9, 0.25e-9}, model, 1e-9), 30.0, 1e-9);
    EXPECT_NEAR(step_difference_pct({1.05e-9, 0.5e-9, 0.5e-9}, model, 1e-9), 30.0, 1e-9);
}

TEST(StepCompare, TrueModelPassesAndHalfGainFails) {
    for (double step : {1e-9, 100e-12}) {
        int cycles = step > 500e-12 ? 150 : 10;
        auto measured = loop_step(step, cycles);
        EXPECT_LT(step_difference_pct(measured, loop_step(step, cycles), step), 1.0);
        EXPECT_GT(step_difference_pct(measured, loop_step(step, cycles, 7e-6), step), 20.0);
        EXPECT_GT(step_difference_pct(measured, loop_step(step, cycles, 28e-6), step), 20.0);
    }
}

TEST(StepCompare, SwappedSignFails) {
    auto model = loop_step(100e-12, 10);
    EXPECT_GT(step_difference_pct(negated(model), model, 100e-12), 20.0);
    EXPECT_FALSE(shrinks(loop_step(100e-12, 10, -14e-6)));
}

TEST(StepCompare, GarbledInputFails) {
    auto model = loop_step(100e-12, 10);
    auto short_record = model;
    short_record.pop_back();
    auto with_nan = model;
    with_nan[4] = std::numeric_limits<double>::quiet_NaN();
    EXPECT_THROW(step_difference_pct(short_record, model, 100e-12), MeasureError);
    EXPECT_THROW(step_difference_pct(model, short_record, 100e-12), MeasureError);
    EXPECT_THROW(step_difference_pct(with_nan, model, 100e-12), MeasureError);
    EXPECT_THROW(step_difference_pct(model, with_nan, 100e-12), MeasureError);
    EXPECT_THROW(step_difference_pct({}, {}, 100e-12), MeasureError);
    EXPECT_THROW(step_difference_pct(model, model, 0), MeasureError);
    EXPECT_THROW(step_difference_pct(model, model, std::numeric_limits<double>::infinity()), MeasureError);
}

TEST(StepCompare, HalfDifferenceCancelsDrift) {
    auto step = loop_step(100e-12, 10);
    std::vector<double> late, early;
    for (std::size_t i = 0; i < step.size(); ++i) {
        double drift = 20e-12 * double(i);
        late.push_back(step[i] + drift);
        early.push_back(-step[i] + drift);
    }
    auto half = half_difference(late, early);
    ASSERT_EQ(half.size(), step.size());
    for (std::size_t i = 0; i < step.size(); ++i)
        EXPECT_NEAR(half[i], step[i], 1e-18);
    EXPECT_TRUE(shrinks(half));
    EXPECT_FALSE(shrinks(late));

    // Swapped runs give the opposite sign
    auto swapped = half_difference(early, late);
    EXPECT_LT(swapped.front(), 0);
    EXPECT_TRUE(shrinks(swapped));
}

TEST(StepCompare, HalfDifferenceRefusesGarbledRuns) {
    auto step = loop_step(100e-12, 10);
    auto short_record = step;
    short_record.pop_back();
    auto with_nan = step;
    with_nan[2] = std::numeric_limits<double>::quiet_NaN();
    EXPECT_THROW(half_difference(step, short_record), MeasureError);
    EXPECT_THROW(half_difference(with_nan, step), MeasureError);
    EXPECT_THROW(half_difference({1e-12}, {1e-12}), MeasureError);
}

TEST(StepCompare, CrossingZeroNeedsASmallerError) {
    EXPECT_TRUE(shrinks({100e-12, 90e-12, -5e-12}));
    EXPECT_TRUE(shrinks({-100e-12, -3.5e-12, 2.8e-12}));
    EXPECT_FALSE(shrinks({100e-12, 3.5e-12, -3.5e-12}));
    EXPECT_FALSE(shrinks({100e-12, 3.5e-12, -90e-12}));
    EXPECT_FALSE(shrinks({100e-12, 10e-12, -5e-12, -2e-12}));
    EXPECT_FALSE(shrinks({100e-12, 10e-12, -5e-12, -6e-12}));
}

TEST(StepCompare, ShrinkingNeedsEveryCycle) {
    EXPECT_TRUE(shrinks({100e-12, 90e-12, 50e-12, 10e-12}));
    EXPECT_TRUE(shrinks({-100e-12, -90e-12, -50e-12}));
    EXPECT_FALSE(shrinks({100e-12, 90e-12, 95e-12, 10e-12}));
    EXPECT_FALSE(shrinks({100e-12, 100e-12}));
    EXPECT_THROW(shrinks({0, 0}), MeasureError);
    EXPECT_THROW(shrinks({100e-12}), MeasureError);
}
