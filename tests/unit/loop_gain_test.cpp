// Loop gain and phase margin tests

#include "loop_gain.hpp"

#include "waveform.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <sstream>

using namespace weylock;

namespace {

// Twenty points a decade from 1 kHz
std::vector<double> sweep(double stop) {
    std::vector<double> frequency;
    for (int i = 0; 1e3 * std::pow(10.0, i / 20.0) <= stop * 1.0001; ++i)
        frequency.push_back(1e3 * std::pow(10.0, i / 20.0));
    return frequency;
}

LoopGain sampled(const std::function<Phasor(double)>& gain, double stop = 1e9) {
    LoopGain loop;
    loop.frequency = sweep(stop);
    for (double f : loop.frequency)
        loop.gain.push_back(gain(f));
    return loop;
}

Phasor poles(double f, double gain, std::vector<double> pole_hz) {
    Phasor value = gain;
    for (double pole : pole_hz)
        value /= Phasor(1, f / pole);
    return value;
}

// Crossover and margin of a loop of real poles, by bisection on a dense grid
std::pair<double, double> exact_margin(double gain, const std::vector<double>& pole_hz) {
    double low = 1, high = 1e12;
    for (int i = 0; i < 200; ++i) {
        double middle = std::sqrt(low * high);
        (std::abs(poles(middle, gain, pole_hz)) > 1 ? low : high) = middle;
    }
    double lag = 0;
    for (double pole : pole_hz)
        lag += std::atan(low / pole) * 180 / M_PI;
    return {low, 180 - lag};
}

// Loop gain from level and phase (degrees) given at each of a few frequencies
LoopGain drawn(const std::vector<double>& levels, const std::vector<double>& phases) {
    LoopGain loop;
    for (std::size_t i = 0; i < levels.size(); ++i) {
        loop.frequency.push_back(1e5 * std::pow(2.0, static_cast<double>(i)));
        loop.gain.push_back(std::polar(levels[i], phases[i] * M_PI / 180));
    }
    return loop;
}

}  // namespace

TEST(PhaseMargin, KnownTwoPoleLoop) {
    // 1000 with poles at 10 kHz and 10 MHz crosses near 7.9 MHz with about 52 degrees
    auto [crossover, margin] = exact_margin(1000, {1e4, 1e7});
    auto found = phase_margin(sampled([](double f) { return poles(f, 1000, {1e4, 1e7}); }));
    EXPECT_NEAR(found.degrees, margin, 0.5);
    EXPECT_NEAR(found.crossover_hz / crossover, 1.0, 0.02);
    EXPECT_EQ(found.crossings, 1);
    EXPECT_GT(margin, 48);
    EXPECT_LT(margin, 56);
}

TEST(PhaseMargin, SecondPoleTwiceAsHigh) {
    // The same loop with its second pole at 20 MHz has about 13 degrees more
    auto near = phase_margin(sampled([](double f) { return poles(f, 1000, {1e4, 1e7}); }));
    auto far = phase_margin(sampled([](double f) { return poles(f, 1000, {1e4, 2e7}); }));
    EXPECT_NEAR(far.degrees, exact_margin(1000, {1e4, 2e7}).second, 0.5);
    EXPECT_GT(far.degrees - near.degrees, 8);
}

TEST(PhaseMargin, LagPastHalfATurnIsNegative) {
    // Three poles lag more than 180 degrees at crossover, which the unwrapped phase must show
    auto [crossover, margin] = exact_margin(1000, {1e4, 2e6, 2e6});
    ASSERT_LT(margin, 0);
    auto found = phase_margin(sampled([](double f) { return poles(f, 1000, {1e4, 2e6, 2e6}); }));
    EXPECT_NEAR(found.degrees, margin, 0.5);
    EXPECT_NEAR(found.crossover_hz / crossover, 1.0, 0.02);
}

TEST(PhaseMargin, NeverCrossingUnityFails) {
    EXPECT_THROW(phase_margin(sampled([](double f) { return poles(f, 0.5, {1e4, 1e7}); })), MeasureError);
}

TEST(PhaseMargin, SweepEndingAboveUnityFails) {
    EXPECT_THROW(phase_margin(sampled([](double f) { return poles(f, 1000, {1e4, 1e7}); }, 1e6)), MeasureError);
}

TEST(PhaseMargin, PositiveFeedbackFails) {
    EXPECT_THROW(phase_margin(sampled([](double f) { return poles(f, -1000, {1e4, 1e7}); })), MeasureError);
}

TEST(PhaseMargin, WorstOfThreeCrossingsInEitherOrder) {
    // Falls through unity, rises and falls again. The crossings lie between equal phases.
    const std::vector<double> levels{10, 2, 0.5, 0.5, 2, 2, 0.5, 0.1};
    auto late = phase_margin(drawn(levels, {-20, -100, -100, -130, -150, -150, -150, -170}));
    EXPECT_NEAR(late.degrees, 30, 1e-9);
    EXPECT_EQ(late.crossings, 3);
    EXPECT_NEAR(late.crossover_hz, 1e5 * std::pow(2.0, 5.5), 1);

    auto early = phase_margin(drawn(levels, {-20, -150, -150, -130, -100, -100, -100, -170}));
    EXPECT_NEAR(early.degrees, 30, 1e-9);
    EXPECT_NEAR(early.crossover_hz, 1e5 * std::pow(2.0, 1.5), 1);
}

TEST(PhaseMargin, BrokenInputsFail) {
    LoopGain loop = sampled([](double f) { return poles(f, 1000, {1e4, 1e7}); });
    LoopGain short_gain = loop;
    short_gain.gain.pop_back();
    EXPECT_THROW(phase_margin(short_gain), MeasureError);
    LoopGain falling = loop;
    std::swap(falling.frequency[10], falling.frequency[11]);
    EXPECT_THROW(phase_margin(falling), MeasureError);
    LoopGain empty;
    EXPECT_THROW(phase_margin(empty), MeasureError);
    LoopGain nan = loop;
    nan.gain[5] = Phasor(std::nan(""), 0);
    EXPECT_THROW(phase_margin(nan), MeasureError);
}

TEST(TianProbe, RecoversALoadedLoop) {
    // Driver with open-circuit output -A v(loaded) behind 5 kOhm, loaded by 1 pF and 200 kOhm.
    // The true loop gain is A / (1 + Y Z).
    const double resistance = 5e3;
    std::vector<double> frequency = sweep(1e9);
    std::vector<Phasor> driving, loaded, current;
    std::vector<Phasor> truth;
    for (double f : frequency) {
        Phasor forward = poles(f, 300, {1e5, 3e7});
        Phasor admittance = Phasor(1 / 200e3, 2 * M_PI * f * 1e-12);

        // Series run: v(loaded) - v(driving) = 1
        Phasor v_loaded = 1.0 / (1.0 + forward + admittance * resistance);
        loaded.push_back(v_loaded);
        driving.push_back(v_loaded - 1.0);

        // Shunt run: 1 A into the loaded side, current counted from loaded to driving side
        Phasor v_node = 1.0 / ((1.0 + forward) / resistance + admittance);
        Phasor from_driver = -(1.0 + forward) * v_node / resistance;
        current.push_back(-from_driver);
        truth.push_back(forward / (1.0 + admittance * resistance));
    }

    LoopGain loop = tian_loop_gain(frequency, driving, loaded, current);
    for (std::size_t i = 0; i < frequency.size(); ++i)
        EXPECT_LT(std::abs(loop.gain[i] - truth[i]) / std::abs(truth[i]), 1e-9) << frequency[i];

    // The voltage ratio alone misses the load by a fifth or more near crossover
    auto margin = phase_margin(loop);
    EXPECT_GT(margin.degrees, 20);
    std::size_t near = 0;
    while (frequency[near] < margin.crossover_hz)
        ++near;
    Phasor unloaded = -driving[near] / loaded[near];
    EXPECT_GT(std::abs(unloaded - loop.gain[near]), 0.2 * std::abs(loop.gain[near]));

    EXPECT_THROW(tian_loop_gain(frequency, driving, loaded, {current.begin(), current.end() - 1}), MeasureError);
}

TEST(AcTable, ReadsComplexColumns) {
    auto table = AcTable::parse(" frequency  v(a)  v(a)  i(vp)  i(vp)\n"
                                " 1e3 1 0 0.5 -0.5\n 2e3 0.9 -0.1 0.4 -0.6\n 4e3 0.5 -0.5 0.3 -0.7\n",
                                "test");
    ASSERT_EQ(table.frequency().size(), 3u);
    EXPECT_DOUBLE_EQ(table["V(a)"][1].imag(), -0.1);
    EXPECT_DOUBLE_EQ(table["i(vp)"][2].real(), 0.3);
    EXPECT_THROW(table["v(b)"], MeasureError);
}

TEST(AcTable, GarbledTablesFail) {
    const std::string header = "frequency v(a) v(a)\n";
    EXPECT_THROW(AcTable::parse("", "empty"), MeasureError);
    EXPECT_THROW(AcTable::parse(header, "no rows"), MeasureError);
    EXPECT_THROW(AcTable::parse("frequency v(a)\n1e3 1\n2e3 1\n4e3 1\n", "one column"), MeasureError);
    EXPECT_THROW(AcTable::parse("frequency v(a) v(b)\n1e3 1 0\n2e3 1 0\n4e3 1 0\n", "unpaired"), MeasureError);
    EXPECT_THROW(AcTable::parse(header + "1e3 1 0\n2e3 1\n4e3 1 0\n", "short row"), MeasureError);
    EXPECT_THROW(AcTable::parse(header + "1e3 1 0\n2e3 1 x\n4e3 1 0\n", "word"), MeasureError);
    EXPECT_THROW(AcTable::parse(header + "1e3 1 0\n2e3 1 nan\n4e3 1 0\n", "nan"), MeasureError);
    EXPECT_THROW(AcTable::parse(header + "1e3 1 0\n4e3 1 0\n2e3 1 0\n", "falling"), MeasureError);
    EXPECT_THROW(AcTable::parse("frequency v(a) v(a) v(a) v(a)\n1e3 1 0 1 0\n2e3 1 0 1 0\n4e3 1 0 1 0\n", "twice"),
                 MeasureError);
    EXPECT_THROW(AcTable::read("/nonexistent/ac.txt"), MeasureError);
}
