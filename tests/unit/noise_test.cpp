// Phase noise tests

#include "noise.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <limits>
#include <vector>

using namespace weylock::model;

namespace {

constexpr double pi = 3.14159265358979323846;

// Ten points a decade from 10 kHz to 25 MHz
std::vector<double> offsets() {
    std::vector<double> hz;
    for (int i = 0; i <= 33; ++i)
        hz.push_back(1e4 * std::pow(10.0, i / 10.0));
    hz.push_back(25e6);
    return hz;
}

std::vector<double> phases(int count) {
    std::vector<double> phase;
    for (int i = 0; i < count; ++i)
        phase.push_back(double(i) / count);
    return phase;
}

// Noise of one stack that flows only where `on` holds, sampled at `count` phases
CyclostationaryNoise stack_noise(int count, double white, const std::vector<double>& flicker, bool (*on)(double)) {
    CyclostationaryNoise noise;
    noise.phase = phases(count);
    for (double x : noise.phase) {
        double share = on(x) ? 1 : 0;
        noise.white.push_back(share * white);
        std::vector<double> spectrum;
        for (double density : flicker)
            spectrum.push_back(share * (white + density));
        noise.total.push_back(spectrum);
    }
    return noise;
}

bool always(double) { return true; }
bool first_half(double x) { return x < 0.5; }
bool second_half(double x) { return x >= 0.5; }

// A node with one stack and the same noise at every phase
RingNode flat_node(const Isf& isf, double white, const std::vector<double>& flicker) {
    return {isf, {stack_noise(8, white, flicker, always)}};
}

// Flicker of 1e-19 A^2/Hz at 10 kHz
std::vector<double> pink(const std::vector<double>& hz) {
    std::vector<double> flicker;
    for (double f : hz)
        flicker.push_back(1e-19 * 1e4 / f);
    return flicker;
}

Isf sampled_isf(int count, double mean, double swing) {
    Isf isf;
    isf.phase = phases(count);
    for (double x : isf.phase)
        isf.seconds_per_coulomb.push_back(mean + swing * std::sin(2 * pi * x));
    return isf;
}

LinearLoop loop() {
    LinearLoop loop;
    loop.icp = 14e-6;
    loop.kvco = 300e6;
    loop.r1 = 21.8e3;
    loop.c1 = 32e-12;
    loop.c2 = 1.6e-12;
    loop.n = 16;
    return loop;
}

}  // namespace

TEST(Noise, WhiteCurrentThroughConstantIsf) {
    // 2 ps/fC everywhere on a node with 1e-23 A^2/Hz of white noise
    const double h = 2e3, white = 1e-23, carrier = 800e6;
    auto hz = offsets();
    Isf isf{phases(4), {h, h, h, h}};
    auto timing = ring_timing({flat_node(isf, white, std::vector<double>(hz.size(), 0))}, hz);

    std::vector<double> phase_density;
    for (std::size_t j = 0; j < hz.size(); ++j) {
        double expected = h * h * white / std::pow(2 * pi * hz[j], 2);
        EXPECT_NEAR(timing.white[j] / expected, 1, 1e-9);
        EXPECT_EQ(timing.flicker[j], 0);
        phase_density.push_back(std::pow(2 * pi * carrier, 2) * timing.white[j]);
    }

    // L(1 MHz) = 10 log10(f0^2 h^2 S / f^2 / 2), and sigma^2 = h^2 S (1/f1 - 1/f2) / (2 pi)^2
    double at_1mhz = 10 * std::log10(carrier * carrier * h * h * white / 1e12 / 2);
    EXPECT_NEAR(phase_noise_dbc(phase_density[20]), at_1mhz, 1e-9);
    EXPECT_NEAR(at_1mhz, -108.93, 0.01);
    double sigma = std::sqrt(h * h * white * (1 / 1e4 - 1 / 25e6)) / (2 * pi);
    EXPECT_NEAR(rms_jitter(hz, phase_density, carrier, 1e4, 25e6) / sigma, 1, 1e-9);
    EXPECT_NEAR(sigma, 10.06e-12, 0.01e-12);
}

TEST(Noise, WhiteNoiseFollowsTheMeanSquareOfTheProduct) {
    // A sine ISF of amplitude A on flat noise gives <h^2> = A^2 / 2, never A^2
    auto hz = offsets();
    auto timing = ring_timing({flat_node(sampled_isf(64, 0, 1e3), 1e-23, std::vector<double>(hz.size(), 0))}, hz);
    double expected = 0.5 * 1e6 * 1e-23 / std::pow(2 * pi * hz[0], 2);
    EXPECT_NEAR(timing.white[0] / expected, 1, 0.01);
}

TEST(Noise, FlickerWithZeroMeanIsfIsNotUpconverted) {
    auto hz = offsets();
    auto flicker = pink(hz);
    auto timing = ring_timing({flat_node(sampled_isf(64, 0, 1e3), 0, flicker)}, hz);
    for (std::size_t j = 0; j < hz.size(); ++j)
        EXPECT_LT(timing.flicker[j], 1e-9 * 1e6 * flicker[j] / std::pow(2 * pi * hz[j], 2));
}

TEST(Noise, FlickerFollowsTheSquaredMeanOfTheIsf) {
    // Mean 300 s/C under a swing of 1000 s/C
    auto hz = offsets();
    auto flicker = pink(hz);
    auto timing = ring_timing({flat_node(sampled_isf(64, 300, 1e3), 0, flicker)}, hz);
    for (std::size_t j = 0; j < hz.size(); ++j) {
        double expected = 300.0 * 300.0 * flicker[j] / std::pow(2 * pi * hz[j], 2);
        EXPECT_NEAR(timing.flicker[j] / expected, 1, 1e-6);
    }

    // Noise that flows only where the ISF is positive does not cancel
    RingNode node{sampled_isf(64, 0, 1e3), {stack_noise(8, 0, flicker, first_half)}};
    auto half = ring_timing({node}, hz);
    EXPECT_GT(half.flicker[0], 0.05 * 1e6 * flicker[0] / std::pow(2 * pi * hz[0], 2));
}

TEST(Noise, StacksOnInOppositeHalvesAddInPower) {
    // ISF of mean -100 s/C under a 1000 s/C sine, one stack on in each half of the cycle
    const double mean = -100, swing = 1e3;
    auto hz = offsets();
    auto flicker = pink(hz);
    Isf isf = sampled_isf(64, mean, swing);
    auto n_stack = stack_noise(40, 0, flicker, first_half);
    auto p_stack = stack_noise(40, 0, flicker, second_half);

    // Each half weighs in as (mean / 2 +- swing / pi)^2
    auto both = ring_timing({{isf, {n_stack, p_stack}}}, hz);
    auto first = ring_timing({{isf, {n_stack}}}, hz);
    auto second = ring_timing({{isf, {p_stack}}}, hz);
    double scale = flicker[0] / std::pow(2 * pi * hz[0], 2);
    double expected_first = std::pow(0.5 * mean + swing / pi, 2), expected_second = std::pow(0.5 * mean - swing / pi, 2);
    EXPECT_NEAR(first.flicker[0] / (expected_first * scale), 1, 0.03);
    EXPECT_NEAR(second.flicker[0] / (expected_second * scale), 1, 0.03);
    for (std::size_t j = 0; j < hz.size(); ++j)
        EXPECT_NEAR(both.flicker[j] / (first.flicker[j] + second.flicker[j]), 1, 1e-9);

    // One amplitude for the whole node lets the halves cancel down to the ISF mean
    auto single = ring_timing({{isf, {stack_noise(40, 0, flicker, always)}}}, hz);
    EXPECT_NEAR(single.flicker[0] / (mean * mean * scale), 1, 0.03);
    double ratio = both.flicker[0] / single.flicker[0];
    std::printf("stacks weighted apart read %.1f times one amplitude for the node\n", ratio);
    EXPECT_GT(ratio, 15);
    EXPECT_LT(ratio, 25);
}

TEST(Noise, IntegratesInverseSquareDensityExactly) {
    // A / f^2 on ten points a decade against A (1/f1 - 1/f2)
    auto hz = offsets();
    std::vector<double> density;
    for (double f : hz)
        density.push_back(3e-3 / (f * f));
    EXPECT_NEAR(integrate(hz, density, 1e4, 25e6) / (3e-3 * (1 / 1e4 - 1 / 25e6)), 1, 1e-9);
    EXPECT_NEAR(integrate(hz, density, 2e5, 3e6) / (3e-3 * (1 / 2e5 - 1 / 3e6)), 1, 1e-9);

    // 1/f gives a logarithm
    std::vector<double> pink;
    for (double f : hz)
        pink.push_back(5.0 / f);
    EXPECT_NEAR(integrate(hz, pink, 1e4, 25e6) / (5 * std::log(2500.0)), 1, 1e-9);
}

TEST(Noise, LoopTransfersAtTheEnds) {
    auto linear = loop();
    auto response = closed_loop_response(linear);

    // VCO noise is suppressed well inside the band and passes far above it
    EXPECT_LT(vco_transfer(linear, 1e3), 1e-4);
    EXPECT_NEAR(vco_transfer(linear, 1000 * response.bandwidth_hz), 1, 1e-3);

    // Reference noise passes with gain N inside the band and is suppressed far above it
    EXPECT_NEAR(reference_transfer(linear, 1e3), 256, 0.5);
    EXPECT_LT(reference_transfer(linear, 1000 * response.bandwidth_hz), 256 * 1e-4);
}

TEST(Noise, ResistorNoiseReachesVctrlThroughTheCapacitorDivider) {
    auto linear = loop();
    const double kelvin = 398.15, four_ktr = 4 * 1.380649e-23 * kelvin * linear.r1;

    // Slow noise divides over C1 and C2 in series, and C2 shunts it far above the pole
    double share = linear.c1 / (linear.c1 + linear.c2);
    EXPECT_NEAR(filter_resistor_density(linear, 10, kelvin) / (four_ktr * share * share), 1, 1e-6);
    double pole = 1 / (2 * pi * linear.r1 * linear.c1 * linear.c2 / (linear.c1 + linear.c2));
    double far = four_ktr * share * share / 10001;
    EXPECT_NEAR(filter_resistor_density(linear, 100 * pole, kelvin) / far, 1, 1e-6);
}

TEST(Noise, IsfFromSyntheticKicks) {
    // Kicks of 2 fC whose shifts follow 0.5 + 3 sin(2 pi x) ps per fC, given out of order
    const double charge = 2e-15;
    std::vector<double> phase{0.75, 0.25, 0.0, 0.5, 0.125};
    std::vector<double> shift;
    for (double x : phase)
        shift.push_back(charge * 1e3 * (0.5 + 3 * std::sin(2 * pi * x)));
    Isf isf = isf_from_kicks(phase, shift, charge);

    ASSERT_EQ(isf.phase.size(), 5u);
    EXPECT_DOUBLE_EQ(isf.phase.front(), 0.0);
    EXPECT_NEAR(isf_at(isf, 0.25), 3.5e3, 1e-6);   // later edges give a positive ISF
    EXPECT_NEAR(isf_at(isf, 0.75), -2.5e3, 1e-6);
    EXPECT_NEAR(isf_at(isf, 0.375), 0.5 * (3.5e3 + 0.5e3), 1e-6);
    EXPECT_NEAR(isf_at(isf, 0.875), 0.5 * (-2.5e3 + 0.5e3), 1e-6);  // wraps to phase 0
    EXPECT_NEAR(isf_at(isf, 1.25), 3.5e3, 1e-6);
    EXPECT_NEAR(isf_peak(isf), 3.5e3, 1e-6);

    // A dense ISF keeps the mean of its shape
    std::vector<double> dense = phases(48), dense_shift;
    for (double x : dense)
        dense_shift.push_back(charge * 1e3 * (0.5 + 3 * std::sin(2 * pi * x)));
    EXPECT_NEAR(isf_mean(isf_from_kicks(dense, dense_shift, charge)), 0.5e3, 1e-6);
}

TEST(Noise, KickShiftsFromSyntheticEdges) {
    // Edges every 1.25 ns. Kicks 5 ns apart shift every later edge by +3, -1.5 and +0.25 ps.
    const double period = 1.25e-9;
    const std::vector<double> kicks{20.1e-9, 25.1e-9, 30.1e-9}, moved{3e-12, -1.5e-12, 0.25e-12};
    std::vector<double> reference, kicked;
    for (int i = 0; i < 30; ++i) {
        double edge = i * period;
        double shift = 0;
        for (std::size_t k = 0; k < kicks.size(); ++k)
            shift += edge > kicks[k] ? moved[k] : 0;
        reference.push_back(edge);
        kicked.push_back(edge + shift);
    }
    auto shifts = kick_shifts(reference, kicked, kicks, period);
    ASSERT_EQ(shifts.size(), 3u);
    for (std::size_t k = 0; k < kicks.size(); ++k)
        EXPECT_NEAR(shifts[k], moved[k], 1e-18);

    // The runs given the other way round give the opposite sign
    EXPECT_NEAR(kick_shifts(kicked, reference, kicks, period)[1], 1.5e-12, 1e-18);

    // Phase within the cycle of the origin's edges
    auto phases = cycle_phases(reference, {20.1e-9, 20.9375e-9});
    EXPECT_NEAR(phases[0], 0.08, 1e-9);
    EXPECT_NEAR(phases[1], 0.75, 1e-9);

    // Kicks closer than the settling windows, unequal runs and stray times are refused
    EXPECT_THROW(kick_shifts(reference, kicked, {20.1e-9, 22.1e-9}, period), ModelError);
    auto short_run = kicked;
    short_run.pop_back();
    EXPECT_THROW(kick_shifts(reference, short_run, kicks, period), ModelError);
    EXPECT_THROW(cycle_phases(reference, {50e-9}), ModelError);
}

TEST(Noise, PulsedAndEdgeNoise) {
    // White keeps the duty cycle and flicker its square
    EXPECT_NEAR(pulsed_density(5e-24, 1e-24, 0.02), 0.02 * 1e-24 + 0.0004 * 4e-24, 1e-40);

    // Flat 1e-16 V^2/Hz to 10 GHz at 1 V/ns, sampled at 50 MHz
    std::vector<double> sweep{1e4, 1e6, 1e8, 1e10}, flat(4, 1e-16);
    auto timing = edge_timing_density(sweep, flat, 1e9, 50e6, {1e5, 1e6});
    double folded = 1e-16 * (1e10 - 25e6) / 1e18;
    EXPECT_NEAR(timing[0] / (1e-16 / 1e18 + 2 * folded / 50e6), 1, 1e-9);
}

TEST(Noise, TwoCorrelatedLines) {
    // Independent lines add in power, whatever the signs of the gains
    EXPECT_NEAR(two_line_density(2, 1e-16, -3, 4e-16, 5e-16), 4e-16 + 9 * 4e-16, 1e-28);

    // Opposite lines (vb = -va) with gains of opposite sign add in amplitude
    EXPECT_NEAR(two_line_density(2, 1e-16, -3, 1e-16, 4e-16), 25e-16, 1e-28);

    // Equal lines with gains of opposite sign cancel
    EXPECT_NEAR(two_line_density(3, 1e-16, -3, 1e-16, 0), 0, 1e-28);

    // One line alone
    EXPECT_NEAR(two_line_density(5, 2e-16, -7, 0, 2e-16), 50e-16, 1e-28);
}

TEST(Noise, RefusesMissingOrGarbledInput) {
    const double nan = std::numeric_limits<double>::quiet_NaN();
    EXPECT_THROW(isf_from_kicks({}, {}, 1e-15), ModelError);
    EXPECT_THROW(isf_from_kicks({0.1, 0.2}, {1e-12}, 1e-15), ModelError);
    EXPECT_THROW(isf_from_kicks({0.1, nan}, {1e-12, 1e-12}, 1e-15), ModelError);
    EXPECT_THROW(isf_from_kicks({0.1, 0.2}, {1e-12, 1e-12}, 0), ModelError);
    EXPECT_THROW(isf_from_kicks({0.1, 1.2}, {1e-12, 1e-12}, 1e-15), ModelError);
    EXPECT_THROW(isf_from_kicks({0.1, 0.1}, {1e-12, 1e-12}, 1e-15), ModelError);

    auto hz = offsets();
    Isf isf{phases(4), {1, 1, 1, 1}};
    EXPECT_THROW(ring_timing({}, hz), ModelError);
    EXPECT_THROW(ring_timing({flat_node(isf, 1e-23, std::vector<double>(hz.size() - 1, 0))}, hz), ModelError);
    EXPECT_THROW(ring_timing({flat_node(isf, nan, std::vector<double>(hz.size(), 0))}, hz), ModelError);
    RingNode short_node = flat_node(isf, 1e-23, std::vector<double>(hz.size(), 0));
    short_node.stacks.front().white.pop_back();
    EXPECT_THROW(ring_timing({short_node}, hz), ModelError);
    EXPECT_THROW(ring_timing({{isf, {}}}, hz), ModelError);

    EXPECT_THROW(integrate({}, {}, 1e4, 1e6), ModelError);
    EXPECT_THROW(integrate({1e4, 1e6}, {1.0}, 1e4, 1e6), ModelError);
    EXPECT_THROW(integrate({1e4, 1e6}, {1.0, nan}, 1e4, 1e6), ModelError);
    EXPECT_THROW(integrate({1e6, 1e4}, {1.0, 1.0}, 1e4, 1e6), ModelError);
    EXPECT_THROW(integrate({1e4, 1e6}, {1.0, 1.0}, 1e3, 1e6), ModelError);
    EXPECT_THROW(resample({1e4, 1e6}, {1.0, 1.0}, {1e7}), ModelError);
    EXPECT_THROW(kick_shifts({}, {}, {1e-9}, 1e-9), ModelError);
    EXPECT_THROW(kick_shifts({0, 1e-9, nan}, {0, 1e-9, 2e-9}, {1e-9}, 1e-9), ModelError);
    EXPECT_THROW(cycle_phases({0, 1e-9}, {nan}), ModelError);
    EXPECT_THROW(phase_noise_dbc(0), ModelError);
    EXPECT_THROW(pulsed_density(1, 1, 0), ModelError);
    EXPECT_THROW(edge_timing_density({1e4, 1e6}, {1.0, 1.0}, 1e9, 50e6, {1e5}), ModelError);
    EXPECT_THROW(two_line_density(1, 1e-16, -1, 1e-16, 9e-16), ModelError);
    EXPECT_THROW(two_line_density(1, 1e-16, -1, nan, 1e-16), ModelError);
    EXPECT_THROW(two_line_density(1, -1e-16, -1, 1e-16, 1e-16), ModelError);
}

TEST(Noise, MonitorSelfNoiseFromStages) {
    // 1 mV rms over 1 V/ns is 1 ps
    auto one = self_noise({{"cell", 0, 1e-6, 0, 1e9}}, 0);
    EXPECT_NEAR(one.own, 1e-12, 1e-18);
    EXPECT_NEAR(one.total, 1e-12, 1e-18);

    // Own noise adds in power, whichever path and order
    auto two = self_noise({{"a", 0, 1e-6, 0, 1e9}, {"b", 1, 4e-6, 0, 2e9}}, 0);
    auto swapped = self_noise({{"b", 1, 4e-6, 0, 2e9}, {"a", 0, 1e-6, 0, 1e9}}, 0);
    EXPECT_NEAR(two.own, std::sqrt(2.0) * 1e-12, 1e-18);
    EXPECT_NEAR(swapped.own, two.own, 1e-18);

    // Shared noise adds in amplitude along a path and in power across paths
    auto along = self_noise({{"a", 0, 0, 1e-6, 1e9}, {"b", 0, 0, 1e-6, 1e9}}, 0);
    auto across = self_noise({{"a", 0, 0, 1e-6, 1e9}, {"b", 1, 0, 1e-6, 1e9}}, 0);
    EXPECT_NEAR(along.shared, 2e-12, 1e-18);
    EXPECT_NEAR(across.shared, std::sqrt(2.0) * 1e-12, 1e-18);

    // The bias lines join in power
    auto all = self_noise({{"a", 0, 9e-6, 0, 1e9}}, 4e-12);
    EXPECT_NEAR(all.total, 5e-12, 1e-18);
    EXPECT_NEAR(all.lines, 4e-12, 1e-18);
}

TEST(Noise, SigmaBiasOfAReading) {
    // 3 ps of self-noise on a 10 ps reading is 4.4% high, and 0.4 ps is 0.08%
    EXPECT_NEAR(sigma_bias(10e-12, 3e-12), std::sqrt(109.0) / 10 - 1, 1e-12);
    EXPECT_NEAR(sigma_bias(10e-12, 0.4e-12), 0.0008, 1e-6);
    EXPECT_NEAR(sigma_bias(3e-12, 10e-12), std::sqrt(109.0) / 3 - 1, 1e-12);
    EXPECT_DOUBLE_EQ(sigma_bias(10e-12, 0), 0);
}

TEST(Noise, MonitorSelfNoiseRefusesGarbledStages) {
    const double nan = std::numeric_limits<double>::quiet_NaN();
    EXPECT_THROW(self_noise({}, 0), ModelError);
    EXPECT_THROW(self_noise({{"a", 0, 1e-6, 0, 0}}, 0), ModelError);
    EXPECT_THROW(self_noise({{"a", 0, 1e-6, 0, -1e9}}, 0), ModelError);
    EXPECT_THROW(self_noise({{"a", 0, nan, 0, 1e9}}, 0), ModelError);
    EXPECT_THROW(self_noise({{"a", 0, -1e-6, 0, 1e9}}, 0), ModelError);
    EXPECT_THROW(self_noise({{"a", 0, 0, 0, 1e9}}, 0), ModelError);
    EXPECT_THROW(self_noise({{"a", 0, 1e-6, 0, 1e9}}, nan), ModelError);
    EXPECT_THROW(sigma_bias(0, 1e-12), ModelError);
    EXPECT_THROW(sigma_bias(10e-12, -1e-12), ModelError);
}
