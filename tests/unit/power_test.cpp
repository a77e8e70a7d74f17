// Loop power tests

#include "power.hpp"
#include "waveform.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <limits>

using weylock::loop_power;
using weylock::MeasureError;

TEST(LoopPower, AddsTheIdleShareToTheRunsMean) {
    std::printf("runs of 5.40 and 5.50 mW, monitor 0.30 mW with 0.10 mW in the deck\n");
    auto power = loop_power(5.40e-3, 5.50e-3, 0.30e-3, 0.10e-3);
    EXPECT_NEAR(power.runs_w, 5.45e-3, 1e-9);
    EXPECT_NEAR(power.monitor_w, 0.20e-3, 1e-9);
    EXPECT_NEAR(power.total_w, 5.65e-3, 1e-9);
}

TEST(LoopPower, RunsInEitherOrderGiveTheSameSum) {
    auto forward = loop_power(4.0e-3, 6.0e-3, 0.5e-3, 0.2e-3);
    auto backward = loop_power(6.0e-3, 4.0e-3, 0.5e-3, 0.2e-3);
    EXPECT_NEAR(forward.total_w, 5.3e-3, 1e-9);
    EXPECT_DOUBLE_EQ(forward.total_w, backward.total_w);
}

TEST(LoopPower, SwappedOperatingPointsFail) {
    std::printf("the inputs' operating point given as the whole monitor's\n");
    EXPECT_THROW(loop_power(5.4e-3, 5.5e-3, 0.1e-3, 0.3e-3), MeasureError);
}

TEST(LoopPower, MissingOrReversedPowerFails) {
    const double missing = std::numeric_limits<double>::quiet_NaN();
    EXPECT_THROW(loop_power(missing, 5.5e-3, 0.3e-3, 0.1e-3), MeasureError);
    EXPECT_THROW(loop_power(5.4e-3, 5.5e-3, 0.3e-3, missing), MeasureError);
    EXPECT_THROW(loop_power(-5.4e-3, 5.5e-3, 0.3e-3, 0.1e-3), MeasureError);
    EXPECT_THROW(loop_power(5.4e-3, 5.5e-3, -0.3e-3, -0.1e-3), MeasureError);
    EXPECT_THROW(loop_power(5.4e-3, 0, 0.3e-3, 0.1e-3), MeasureError);
}
