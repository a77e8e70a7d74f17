// Edge and frequency tests

#include "edges.hpp"

#include <gtest/gtest.h>

#include <cmath>

using namespace weylock;

namespace {

// Sampled square wave with linear edges of 50 ps, high for `duty` of each period
Trace square(double period, double duty, double delay, double stop, double step = 5e-12) {
    Trace trace;
    const double edge = 50e-12;
    for (double t = 0; t <= stop; t += step) {
        double phase = std::fmod(t - delay + 10 * period, period);
        double v;
        if (phase < edge)
            v = 1.8 * phase / edge;
        else if (phase < duty * period)
            v = 1.8;
        else if (phase < duty * period + edge)
            v = 1.8 * (1 - (phase - duty * period) / edge);
        else
            v = 0;
        trace.time.push_back(t);
        trace.value.push_back(v);
    }
    return trace;
}

}  // namespace

TEST(Edges, FrequencyOfKnownSquareWave) {
    auto trace = square(1.25e-9, 0.5, 0.1e-9, 40e-9);
    auto rising = crossings(trace, 0.9, Edge::rising);
    EXPECT_NEAR(frequency(rising), 800e6, 800e6 * 1e-4);
}

TEST(Edges, RisingAndFallingAreNotSwapped) {
    auto trace = square(2e-9, 0.3, 0.2e-9, 10e-9);
    auto rising = crossings(trace, 0.9, Edge::rising);
    auto falling = crossings(trace, 0.9, Edge::falling);
    ASSERT_FALSE(rising.empty());
    // The rising midpoint lies half an edge after the start of the period
    EXPECT_NEAR(rising.front(), 0.2e-9 + 25e-12, 1e-13);
    EXPECT_NEAR(falling.front(), 0.2e-9 + 0.6e-9 + 25e-12, 1e-13);
    EXPECT_NEAR(duty_cycle(rising, falling), 0.3, 0.01);
}

TEST(Edges, HysteresisIgnoresGlitches) {
    Trace trace{{0, 1, 2, 3, 4, 5}, {0, 0.92, 0.88, 0.93, 1.8, 1.8}};
    EXPECT_EQ(crossings(trace, 0.9, Edge::rising).size(), 1u);
}

TEST(Edges, NeedsEnoughEdges) {
    EXPECT_THROW(mean_period({1e-9}), MeasureError);
    EXPECT_THROW(crossings(Trace{{0}, {0}}, 0.9, Edge::rising), MeasureError);
}

TEST(Edges, AverageOfRamp) {
    Trace ramp{{0, 1, 2}, {0, 1, 2}};
    EXPECT_NEAR(average(ramp, 0, 2), 1.0, 1e-12);
    EXPECT_NEAR(average(ramp, 0.5, 1.5), 1.0, 1e-12);
    EXPECT_THROW(average(ramp, 1, 3), MeasureError);
}

TEST(Edges, CycleAverageRemovesRipple) {
    Trace trace;
    std::vector<double> edges;
    const double period = 1e-9;
    for (int i = 0; i <= 20000; ++i) {
        double t = i * 1e-12;
        trace.time.push_back(t);
        trace.value.push_back(0.8 + 1e-3 * std::sin(2 * M_PI * t / period));
    }
    for (int i = 1; i < 20; ++i)
        edges.push_back(i * period);

    // A window of 3.25 periods would leave a quarter period of ripple in a plain average
    EXPECT_NEAR(cycle_average(trace, edges, 2.0e-9, 5.25e-9), 0.8, 1e-7);
    EXPECT_GT(std::fabs(average(trace, 2.0e-9, 5.25e-9) - 0.8), 3e-5);
    EXPECT_THROW(cycle_average(trace, edges, 2.1e-9, 2.9e-9), MeasureError);
    EXPECT_THROW(cycle_average(trace, {}, 0, 10e-9), MeasureError);
}

TEST(Edges, DriftRateOfFallingRampWithRipple) {
    Trace trace;
    for (int i = 0; i <= 4000; ++i) {
        double t = i * 1e-9;
        trace.time.push_back(t);
        trace.value.push_back(0.9 - 0.6e3 * t + 1e-3 * std::sin(2 * M_PI * 50e6 * t));
    }
    EXPECT_NEAR(drift_rate(trace, 0.5e-6, 3.5e-6), -0.6e3, 0.01e3);
    Trace rising{{0, 1, 2}, {0, 2, 4}};
    EXPECT_NEAR(drift_rate(rising, 0, 2), 2.0, 1e-12);
    EXPECT_THROW(drift_rate(rising, 1, 3), MeasureError);
    EXPECT_THROW(drift_rate(rising, 1, 1), MeasureError);
}

TEST(Edges, ValueAtInterpolates) {
    Trace ramp{{0, 1, 2}, {0, 2, 6}};
    EXPECT_NEAR(value_at(ramp, 0.5), 1.0, 1e-12);
    EXPECT_NEAR(value_at(ramp, 1.5), 4.0, 1e-12);
    EXPECT_THROW(value_at(ramp, 2.5), MeasureError);
    EXPECT_THROW(value_at(ramp, -0.5), MeasureError);
    EXPECT_THROW(value_at(ramp, NAN), MeasureError);
    EXPECT_THROW(value_at(Trace{{0, 2, 1}, {0, 1, 2}}, 0.5), MeasureError);
}

TEST(Edges, MeanSlewOfFastRiseAndSlowFall) {
    // Rises at 2 V/ns, falls at 0.5 V/ns, period 10 ns
    Trace trace;
    for (int cycle = 0; cycle < 4; ++cycle) {
        double start = cycle * 10e-9;
        for (double t : {0.0, 1e-9, 5e-9, 9e-9})
            trace.time.push_back(start + t);
        for (double v : {0.0, 2.0, 2.0, 0.0})
            trace.value.push_back(v);
    }
    EXPECT_NEAR(mean_slew(trace, 1.0, Edge::rising, 0, 40e-9), 2e9, 1e3);
    EXPECT_NEAR(mean_slew(trace, 1.0, Edge::falling, 0, 40e-9), 0.5e9, 1e3);
    EXPECT_THROW(mean_slew(trace, 3.0, Edge::rising, 0, 40e-9), MeasureError);
}

TEST(Edges, FirstCrossingEitherWay) {
    // Rises at 2 V/ns through 1 V at 0.5 ns, falls at 0.5 V/ns through it at 7 ns
    Trace rise_first{{0, 1e-9, 5e-9, 9e-9}, {0, 2, 2, 0}};
    auto found = first_crossing(rise_first, 1.0, 0, 10e-9);
    EXPECT_NEAR(found.time, 0.5e-9, 1e-15);
    EXPECT_NEAR(found.slope, 2e9, 1e3);

    // Falling first, the fall is taken
    Trace fall_first{{0, 4e-9, 5e-9, 9e-9}, {2, 0, 0, 2}};
    found = first_crossing(fall_first, 1.0, 0, 10e-9);
    EXPECT_NEAR(found.time, 2e-9, 1e-15);
    EXPECT_NEAR(found.slope, 0.5e9, 1e3);

    // A window after the first crossing gives the second
    found = first_crossing(rise_first, 1.0, 1e-9, 10e-9);
    EXPECT_NEAR(found.time, 7e-9, 1e-15);
    EXPECT_NEAR(found.slope, 0.5e9, 1e3);

    EXPECT_THROW(first_crossing(rise_first, 3.0, 0, 10e-9), MeasureError);
    EXPECT_THROW(first_crossing(Trace{{0, 1e-9}, {0, NAN}}, 1.0, 0, 10e-9), MeasureError);
}

TEST(Edges, WorstMagnitudeInBothOrders) {
    EXPECT_DOUBLE_EQ(worst_magnitude({-300, 40}), 300);
    EXPECT_DOUBLE_EQ(worst_magnitude({40, -300}), 300);
    EXPECT_DOUBLE_EQ(worst_magnitude({12, 7}), 12);
    EXPECT_DOUBLE_EQ(worst_magnitude({7, 12}), 12);
    EXPECT_THROW(worst_magnitude({}), MeasureError);
    EXPECT_THROW(worst_magnitude({1, NAN}), MeasureError);
}

TEST(Edges, PulseWidthsOfKnownPulses) {
    auto trace = square(2e-9, 0.25, 0.1e-9, 10e-9);
    auto widths = pulse_widths(crossings(trace, 0.9, Edge::rising), crossings(trace, 0.9, Edge::falling));
    ASSERT_GE(widths.size(), 3u);
    EXPECT_NEAR(widths[1], 0.5e-9, 1e-13);
    EXPECT_THROW(pulse_widths({1e-9, 2e-9}, {3e-9}), MeasureError);
    EXPECT_THROW(pulse_widths({5e-9}, {1e-9}), MeasureError);
}

TEST(Edges, CrossingsRefuseGarbledTrace) {
    EXPECT_THROW(crossings(Trace{{0, 2, 1, 3}, {0, 1.8, 0, 1.8}}, 0.9, Edge::rising), MeasureError);
    EXPECT_THROW(crossings(Trace{{0, 1, 1, 3}, {0, 1.8, 0, 1.8}}, 0.9, Edge::rising), MeasureError);
    EXPECT_THROW(crossings(Trace{{0, 1, 2, 3}, {0, NAN, 0, 1.8}}, 0.9, Edge::rising), MeasureError);
    EXPECT_THROW(crossings(Trace{{0, 1, 2}, {0, 1.8}}, 0.9, Edge::rising), MeasureError);
    EXPECT_THROW(crossings(Trace{{0, 1}, {0, 1.8}}, NAN, Edge::rising), MeasureError);
    EXPECT_THROW(crossings(Trace{{0, 1}, {0, 1.8}}, 0.9, Edge::rising, -0.1), MeasureError);
}

TEST(Edges, WindowRefusesGarbledEdges) {
    EXPECT_EQ(window({1, 2, 3, 4}, 1.5, 3.5).size(), 2u);
    EXPECT_THROW(window({1, 3, 2, 4}, 0, 5), MeasureError);
    EXPECT_THROW(window({1, 2, 2, 4}, 0, 5), MeasureError);
    EXPECT_THROW(window({1, NAN, 4}, 0, 5), MeasureError);
    EXPECT_THROW(window({1, 2}, 5, 0), MeasureError);
}

TEST(Edges, UnsortedEdgesGiveNoPeriod) {
    // Reversed edges once gave a period of -1 ns
    EXPECT_THROW(mean_period({3e-9, 2e-9, 1e-9}), MeasureError);
    EXPECT_THROW(mean_period({1e-9, 1e-9, 2e-9}), MeasureError);
    EXPECT_THROW(mean_period({1e-9, 2e-9, INFINITY}), MeasureError);
    EXPECT_THROW(frequency({3e-9, 2e-9, 1e-9}), MeasureError);
    EXPECT_THROW(frequency({1e-9, NAN, 3e-9}), MeasureError);
    EXPECT_NEAR(frequency({1e-9, 2e-9, 3e-9}), 1e9, 1);
}

TEST(Edges, DutyCycleRefusesGarbledEdges) {
    EXPECT_NEAR(duty_cycle({0, 4e-9, 8e-9}, {1e-9, 5e-9}), 0.25, 1e-9);
    EXPECT_THROW(duty_cycle({4e-9, 0, 8e-9}, {1e-9, 5e-9}), MeasureError);
    EXPECT_THROW(duty_cycle({0, 4e-9, 8e-9}, {5e-9, 1e-9}), MeasureError);
    EXPECT_THROW(duty_cycle({0, 4e-9, 8e-9}, {1e-9, NAN}), MeasureError);
    EXPECT_THROW(duty_cycle({0}, {1e-9}), MeasureError);
    EXPECT_THROW(duty_cycle({0, 4e-9}, {}), MeasureError);
}

TEST(Edges, PulseWidthsRefuseGarbledEdges) {
    EXPECT_THROW(pulse_widths({0, 4e-9}, {5e-9, 1e-9}), MeasureError);
    EXPECT_THROW(pulse_widths({0, 0, 4e-9}, {1e-9, 5e-9}), MeasureError);
    EXPECT_THROW(pulse_widths({0, NAN}, {1e-9, 5e-9}), MeasureError);
    EXPECT_THROW(pulse_widths({}, {1e-9}), MeasureError);
}

TEST(Edges, AverageRefusesGarbledTrace) {
    EXPECT_THROW(average(Trace{{0, 2, 1}, {0, 1, 2}}, 0, 1), MeasureError);
    EXPECT_THROW(average(Trace{{0, 1, 2}, {0, NAN, 2}}, 0, 2), MeasureError);
    EXPECT_THROW(average(Trace{{0, 1, 2}, {0, 1, 2}}, NAN, 2), MeasureError);
    EXPECT_THROW(average(Trace{{0, 1, 2}, {0, 1, 2}}, 1.5, 0.5), MeasureError);
}

TEST(Edges, WorstMagnitudeRefusesInfinity) {
    EXPECT_THROW(worst_magnitude({INFINITY, 1}), MeasureError);
    EXPECT_THROW(worst_magnitude({1, -INFINITY}), MeasureError);
}

TEST(Edges, WholePairsOfAlternatingPeriods) {
    // Periods of 0.9 and 1.1 ns in turn, as a ring loaded by a divider gives
    std::vector<double> edges{0};
    for (int i = 0; i < 6; ++i)
        edges.push_back(edges.back() + (i % 2 ? 1.1e-9 : 0.9e-9));
    EXPECT_EQ(whole_pairs(edges).size(), 7u);
    EXPECT_NEAR(frequency(whole_pairs(edges)), 1e9, 1);

    // An even count drops its last edge, where the plain mean reads 0.6% fast
    edges.pop_back();
    EXPECT_EQ(whole_pairs(edges).size(), 5u);
    EXPECT_NEAR(frequency(whole_pairs(edges)), 1e9, 1);
    EXPECT_GT(frequency(edges), 1.005e9);

    // A frequency twice as high reads so
    std::vector<double> fast;
    for (double edge : edges)
        fast.push_back(0.5 * edge);
    EXPECT_NEAR(frequency(whole_pairs(fast)), 2e9, 2);
}

TEST(Edges, WholePairsRefuseGarbledEdges) {
    EXPECT_THROW(whole_pairs({1e-9, 2e-9}), MeasureError);
    EXPECT_THROW(whole_pairs({}), MeasureError);
    EXPECT_THROW(whole_pairs({1e-9, 3e-9, 2e-9}), MeasureError);
    EXPECT_THROW(whole_pairs({1e-9, NAN, 3e-9, 4e-9}), MeasureError);
}
