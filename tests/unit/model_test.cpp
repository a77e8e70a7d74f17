// Loop model tests

#include "block_fits.hpp"
#include "loop_model.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <string>

using namespace weylock::model;

namespace {

// Eight bands that tune 1.45 to 1 across the window, 300 MHz/V near 800 MHz
Parameters example() {
    Parameters parameters;
    for (int band = 0; band < 8; ++band) {
        double low = 1750e6 / 1.45 / std::pow(1.184, band);
        for (int i = 0; i <= 8; ++i) {
            double vctrl = 0.3 + 0.15 * i;
            parameters.bands[band].vctrl.push_back(vctrl);
            parameters.bands[band].frequency.push_back(low * (1 + 0.45 * (vctrl - 0.45) / 0.9));
        }
    }
    parameters.pump_vctrl = {0.3, 1.5};
    parameters.pump_up = {14e-6, 14e-6};
    parameters.pump_down = {14e-6, 14e-6};
    for (int code = 0; code < 128; ++code) {
        parameters.chain_delay[code] = 1.2e-9 + 700e-12 * code / 127;
        parameters.ring_period[code] = 2 * parameters.chain_delay[code];
    }
    parameters.fixed_delay = 0.5 * (parameters.chain_delay[0] + parameters.chain_delay[127]);
    return parameters;
}

Controls open_loop(int band) {
    Controls controls;
    controls.vco_en = true;
    controls.pfd_en = false;
    controls.band = band;
    controls.m = 8;
    return controls;
}

std::string temporary(const std::string& name) { return ::testing::TempDir() + name; }

std::string read_all(const std::string& path) {
    std::ifstream file(path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

// Averaged continuous loop: pump current Icp e / T, VCO Kvco (vctrl - lock), feedback lateness
// falling with the relative frequency error. Sampled at each reference edge.
std::vector<double> averaged_step(const LinearLoop& loop, double f_ref, double step, int cycles) {
    const double period = 1 / f_ref, f0 = loop.n * f_ref;
    double error = step, vctrl = 0, vc1 = 0;
    auto derivative = [&](double e, double v, double c, double& de, double& dv, double& dc) {
        double current = loop.icp * e / period;
        double through = (v - c) / loop.r1;
        dv = (current - through) / loop.c2;
        dc = through / loop.c1;
        de = -loop.kvco * v / f0;
    };
    std::vector<double> samples;
    const int steps = 200;
    double h = period / steps;
    for (int cycle = 0; cycle < cycles; ++cycle) {
        samples.push_back(error);
        for (int k = 0; k < steps; ++k) {
            double e1, v1, c1, e2, v2, c2, e3, v3, c3, e4, v4, c4;
            derivative(error, vctrl, vc1, e1, v1, c1);
            derivative(error + 0.5 * h * e1, vctrl + 0.5 * h * v1, vc1 + 0.5 * h * c1, e2, v2, c2);
            derivative(error + 0.5 * h * e2, vctrl + 0.5 * h * v2, vc1 + 0.5 * h * c2, e3, v3, c3);
            derivative(error + h * e3, vctrl + h * v3, vc1 + h * c3, e4, v4, c4);
            error += h / 6 * (e1 + 2 * e2 + 2 * e3 + e4);
            vctrl += h / 6 * (v1 + 2 * v2 + 2 * v3 + v4);
            vc1 += h / 6 * (c1 + 2 * c2 + 2 * c3 + c4);
        }
    }
    return samples;
}

}  // namespace

TEST(Filter, StepKeepsChargeAndRelaxesWithSeriesTimeConstant) {
    std::printf("filter: relaxation with no pump current\n");
    auto parameters = example();
    Loop loop(parameters, open_loop(4), 1);
    loop.start(1.0, 0.8, 0);
    double charge = parameters.c1 * 0.8 + parameters.c2 * 1.0;
    loop.run(20e-9);
    double tau = parameters.r1 * parameters.c1 * parameters.c2 / (parameters.c1 + parameters.c2);
    EXPECT_NEAR(parameters.c1 * loop.vc1() + parameters.c2 * loop.vctrl(), charge, 1e-22);
    EXPECT_NEAR(loop.vctrl() - loop.vc1(), 0.2 * std::exp(-20e-9 / tau), 1e-9);
    EXPECT_NEAR(tau, 33.2e-9, 0.1e-9);
}

TEST(Filter, HoldCurrentAddsItsCharge) {
    std::printf("filter: 50 uA hold drive for 10 ns\n");
    auto parameters = example();
    Controls controls = open_loop(4);
    controls.hold = true;
    controls.sel = 1;
    Loop loop(parameters, controls, 1);
    loop.start(0.2, 0.2, 0);
    double charge = (parameters.c1 + parameters.c2) * 0.2;
    loop.run(10e-9);
    EXPECT_LT(loop.vctrl(), parameters.presets[1]);
    EXPECT_NEAR(parameters.c1 * loop.vc1() + parameters.c2 * loop.vctrl() - charge, 50e-6 * 10e-9, 1e-17);

    // Reach the preset and hold it while C1 charges through R1
    loop.run(3e-6);
    EXPECT_NEAR(loop.vctrl(), parameters.presets[1], 1e-9);
    EXPECT_NEAR(loop.vc1(), parameters.presets[1], 0.01);
}

TEST(Oscillator, ConstantFrequencyGivesExactDividerPeriod) {
    std::printf("oscillator: fdiv period at a steady vctrl\n");
    auto parameters = example();
    Loop loop(parameters, open_loop(4), 1);
    loop.start(1.0, 1.0, 0);
    loop.run(500e-9);
    double hz = band_frequency(parameters.bands[4], 1.0);
    const auto& edges = loop.feedback_edges();
    ASSERT_GE(edges.size(), 10u);
    for (std::size_t i = 1; i < edges.size(); ++i)
        EXPECT_NEAR(edges[i] - edges[i - 1], 16 / hz, 1e-15);
    EXPECT_NEAR(edges.front(), 10e-9, 1e-15);
}

TEST(Oscillator, TableGivesPointsAndSlope) {
    BandTable table{{0.5, 1.0, 1.5}, {500e6, 700e6, 900e6}};
    EXPECT_DOUBLE_EQ(band_frequency(table, 1.0), 700e6);
    EXPECT_NEAR(band_slope(table, 0.75), 400e6, 1e3);
    EXPECT_NEAR(band_frequency(table, 1.75), 1000e6, 1e3);
    EXPECT_GE(band_frequency(table, -2.0), 0.0);
}

TEST(Linear, HandCaseBandwidthAndPeaking) {
    std::printf("linear: 14 uA, 21.8 kOhm, 32 pF, 1.6 pF, N=16, 300 MHz/V\n");
    LinearLoop loop;
    auto response = closed_loop_response(loop);
    std::printf("  %.3f MHz, %.2f dB\n", response.bandwidth_hz / 1e6, response.peaking_db);
    EXPECT_NEAR(response.bandwidth_hz, 1.283e6, 0.03 * 1.283e6);
    EXPECT_NEAR(response.peaking_db, 1.53, 0.05 * 1.53);

    // Twice the pump current widens the loop clearly
    loop.icp = 28e-6;
    auto doubled = closed_loop_response(loop);
    EXPECT_GT(doubled.bandwidth_hz, 1.5 * response.bandwidth_hz);
    loop.icp = 7e-6;
    auto halved = closed_loop_response(loop);
    EXPECT_LT(halved.bandwidth_hz, 0.7 * response.bandwidth_hz);
}

TEST(Linear, LockPointTakesLocalSlopeAndPumpCurrent) {
    auto parameters = example();
    auto bands = bands_holding(parameters, 800e6);
    ASSERT_FALSE(bands.empty());
    for (int band : bands) {
        auto point = lock_point(parameters, band, 16);
        EXPECT_NEAR(band_frequency(parameters.bands[band], point.vctrl), 800e6, 1);
        EXPECT_NEAR(point.icp, 14e-6, 1e-12);
        EXPECT_GT(point.kvco, 200e6);
        EXPECT_LT(point.kvco, 500e6);
    }
    EXPECT_THROW(lock_point(parameters, 0, 16), ModelError);
}

TEST(Linear, CentralBandIsNearestMidWindow) {
    auto parameters = example();
    auto bands = bands_holding(parameters, 800e6);
    ASSERT_FALSE(bands.empty());
    int central = central_band(parameters, 16);
    double mid = 0.5 * parameters.vdd;
    for (int band : bands)
        EXPECT_LE(std::fabs(lock_point(parameters, central, 16).vctrl - mid),
                  std::fabs(lock_point(parameters, band, 16).vctrl - mid));
    EXPECT_THROW(central_band(parameters, 100), ModelError);
}

TEST(Step, EventModelFollowsAveragedLoop) {
    std::printf("step: 100 ps late feedback, event model against the averaged loop\n");
    auto parameters = example();
    int band = bands_holding(parameters, 800e6).front();
    auto events = step_in_lock(parameters, band, 100e-12);
    auto loop = linear_loop(parameters, band, 16);
    auto averaged = averaged_step(loop, parameters.reference_hz, 100e-12, 10);
    ASSERT_EQ(events.size(), 10u);
    for (int i = 0; i < 10; ++i) {
        std::printf("  edge %d: %.2f ps against %.2f ps\n", i, events[i] * 1e12, averaged[i] * 1e12);
        EXPECT_NEAR(events[i], averaged[i], 5e-12);
    }

    // The error shrinks with its own sign, and an early step mirrors a late one
    EXPECT_LT(events[9], 0.4 * events[0]);
    EXPECT_GT(events[9], 0.0);
    auto early = step_in_lock(parameters, band, -100e-12);
    for (int i = 0; i < 10; ++i)
        EXPECT_NEAR(early[i], -events[i], 3e-12);
}

TEST(Step, LongStepSettles) {
    auto parameters = example();
    int band = bands_holding(parameters, 800e6).front();
    auto point = lock_point(parameters, band, 16);
    StepStart start{band, 16, point.vctrl, point.vctrl, 1e-9};
    auto errors = phase_step(parameters, start, 250);
    EXPECT_NEAR(errors.front(), 1e-9, 1e-15);
    EXPECT_LT(errors[30], 0.0);
    EXPECT_LT(std::fabs(errors.back()), 1e-12);
}

TEST(Pfd, FivePicosecondsGiveNetChargeOfTheirSign) {
    std::printf("pfd: 5 ps offsets, late and early\n");
    auto parameters = example();
    int band = bands_holding(parameters, 800e6).front();
    auto point = lock_point(parameters, band, 16);
    for (double offset : {5e-12, -5e-12}) {
        Controls controls = open_loop(band);
        controls.pfd_en = true;
        Loop loop(parameters, controls, 1);
        loop.start(point.vctrl, point.vctrl, offset);
        double before = parameters.c1 * loop.vc1() + parameters.c2 * loop.vctrl();
        loop.run(12e-9);
        double charge = parameters.c1 * loop.vc1() + parameters.c2 * loop.vctrl() - before;
        std::printf("  %+.0f ps: %.2f aC\n", offset * 1e12, charge * 1e18);
        EXPECT_NEAR(charge, 14e-6 * offset, 0.05 * 14e-6 * 5e-12);
    }
}

TEST(Parameters, WriteAndReadAgree) {
    auto parameters = example();
    parameters.reset_pulse = 271e-12;
    std::string path = temporary("model_round.txt");
    parameters.write(path, "Weylock loop model parameters for a test");
    auto again = Parameters::read(path);
    EXPECT_DOUBLE_EQ(again.reset_pulse, 271e-12);
    ASSERT_EQ(again.bands[3].vctrl.size(), parameters.bands[3].vctrl.size());
    for (std::size_t i = 0; i < again.bands[3].vctrl.size(); ++i)
        EXPECT_NEAR(again.bands[3].frequency[i], parameters.bands[3].frequency[i], 1e-11 * parameters.bands[3].frequency[i]);
    EXPECT_NEAR(again.chain_delay[100], parameters.chain_delay[100], 1e-20);
}

TEST(Parameters, GarbledFilesFail) {
    std::printf("parameters: garbled files\n");
    auto parameters = example();
    std::string good = temporary("model_good.txt");
    parameters.write(good, "Weylock loop model parameters for a test");
    std::string text = read_all(good);

    auto fails = [&](const std::string& garbled, const std::string& what) {
        std::string path = temporary("model_bad.txt");
        std::ofstream(path) << garbled;
        EXPECT_THROW(Parameters::read(path), ModelError) << what;
    };
    auto replaced = [&](const std::string& from, const std::string& to) {
        std::string copy = text;
        auto at = copy.find(from);
        EXPECT_NE(at, std::string::npos) << from;
        return copy.replace(at, from.size(), to);
    };
    fails("", "empty file");
    fails(replaced("r1 ", "r1 abc "), "word in place of a number");
    fails(replaced("r1 ", "r1 1e3 "), "two values for r1");
    fails(replaced("c2 ", "c3 "), "unknown and missing key");
    fails(replaced("reset_pulse ", "reset_pulse nan "), "not finite");
    fails(replaced("hold_current ", "hold_current -"), "negative current");
    fails(replaced("band2_hz ", "band2_hz 1e9 "), "unequal band columns");
    fails(text + "r1 1000\n", "repeated key");
    fails(text.substr(0, text.size() / 2), "cut short");
    EXPECT_THROW(Parameters::read(temporary("model_missing.txt")), ModelError);
}

TEST(Lock, FromResetAtSixteen) {
    std::printf("lock: reset to lock at N=16 with the logic\n");
    auto result = lock_time(example(), 16, 1);
    std::printf("  %.2f us, settled %d\n", result.time * 1e6, int(result.settled));
    EXPECT_TRUE(result.locked);
    EXPECT_TRUE(result.settled);
    EXPECT_GT(result.time, 8e-6);
    EXPECT_LT(result.time, 30e-6);
}

TEST(Stimuli, StoppedFdivGivesNoEdges) {
    auto parameters = example();
    Loop loop(parameters, open_loop(4), 1);
    loop.start(1.0, 1.0, 0);
    loop.override_fdiv(200e-9, 0);
    loop.run(600e-9);
    const auto& edges = loop.feedback_edges();
    ASSERT_FALSE(edges.empty());
    EXPECT_LT(edges.back(), 200e-9);

    // Four times the target
    Loop fast(parameters, open_loop(4), 1);
    fast.start(1.0, 1.0, 0);
    fast.override_fdiv(100e-9, 4);
    fast.run(500e-9);
    const auto& quick = fast.feedback_edges();
    EXPECT_NEAR(quick.back() - quick[quick.size() - 2], 5e-9, 1e-15);
}

TEST(Stimuli, ReleasedFrequencyReturnsToItsBand) {
    auto parameters = example();
    Loop loop(parameters, open_loop(4), 1);
    loop.start(1.0, 1.0, 0);
    double curve = loop.vco_hz();
    loop.frequency_error(0, 0.03);
    loop.run(100e-9);
    EXPECT_NEAR(loop.vco_hz(), 1.03 * 800e6, 1);
    loop.release_frequency(200e-9);
    loop.run(200e-9);
    EXPECT_NEAR(loop.vco_hz(), curve, 1);
}

TEST(Monitor, EdgeSetRefusesGarbledInput) {
    Loop loop(example(), 1);
    EXPECT_THROW(loop.monitor_set(0, {}), ModelError);
    EXPECT_THROW(loop.monitor_set(NAN, {1e-12}), ModelError);
    EXPECT_THROW(loop.monitor_set(0, {1e-12, INFINITY}), ModelError);
    EXPECT_THROW(loop.monitor_set(0, {1e-12, NAN}), ModelError);
}

// A skewed set about a mean off the centre, so a swapped sign of either moves the counts
std::vector<double> skewed_set() {
    std::vector<double> set;
    for (int k = 0; k < 32; ++k)
        set.push_back((k - 12) * 1.5e-12);
    return set;
}

TEST(Monitor, SweepCountsEachDisplacementFourTimes) {
    std::printf("monitor: sweep from reset with a skewed set of 32 edges\n");
    auto parameters = example();
    const double mean = 3e-12;
    auto set = skewed_set();
    auto sweep = monitor_sweep(parameters, mean, set, 1);
    ASSERT_TRUE(sweep.locked);
    ASSERT_TRUE(sweep.finished);
    EXPECT_EQ(sweep.status & (status_done | status_range_flag | status_cal_error | status_aborted), status_done);
    ASSERT_EQ(sweep.points.size(), 16u);
    EXPECT_EQ(sweep.points.front().ones, 0);
    EXPECT_EQ(sweep.points.back().ones, 128);
    for (std::size_t i = 0; i < sweep.points.size(); ++i) {
        const auto& point = sweep.points[i];
        EXPECT_EQ(point.index, int(i));
        int ahead = 0;
        for (double displacement : set)
            ahead += mean + displacement + parameters.fixed_delay < parameters.chain_delay[point.code];
        EXPECT_EQ(point.ones, 4 * ahead) << "code " << point.code;
        double cal = 1024 * 20e-9 / (16 * parameters.ring_period[point.code]);
        EXPECT_NEAR(point.cal, cal, 2) << "code " << point.code;
        if (i > 0) {
            EXPECT_GE(point.code, sweep.points[i - 1].code);
        }
    }
    std::printf("  codes %d to %d, %.0f us\n", sweep.points.front().code, sweep.points.back().code, sweep.time * 1e6);
}

TEST(Monitor, ChainFallingWithTheCodeIsOutOfRange) {
    auto parameters = example();
    std::reverse(parameters.chain_delay.begin(), parameters.chain_delay.end());
    std::reverse(parameters.ring_period.begin(), parameters.ring_period.end());
    auto sweep = monitor_sweep(parameters, 0, skewed_set(), 1);
    ASSERT_TRUE(sweep.finished);
    EXPECT_TRUE(sweep.status & status_range_flag);
    EXPECT_FALSE(sweep.status & status_done);
    EXPECT_TRUE(sweep.points.empty());
}

TEST(Trace, WritesTheHierarchyInOrder) {
    std::printf("trace: 2 us of the logic from reset\n");
    auto path = temporary("model_trace.vcd");
    {
        Loop loop(example(), 1);
        loop.reset();
        loop.trace(path);
        loop.run(2e-6);
        loop.end_trace();
    }
    auto text = read_all(path);
    EXPECT_NE(text.find("$timescale 1ps $end"), std::string::npos);
    EXPECT_NE(text.find("$scope module TOP $end"), std::string::npos);
    EXPECT_NE(text.find("$scope module weylock_logic $end"), std::string::npos);
    EXPECT_NE(text.find("$scope module monitor_gate $end"), std::string::npos);

    // Times rise strictly and span the run, 100 ref cycles of two edges each
    std::istringstream lines(text);
    std::string line;
    long long last = -1, first = -1, dumps = 0;
    bool ordered = true;
    while (std::getline(lines, line))
        if (!line.empty() && line[0] == '#') {
            long long time = std::stoll(line.substr(1));
            ordered = ordered && time > last;
            if (first < 0)
                first = time;
            last = time;
            ++dumps;
        }
    std::printf("  %lld dumps from %lld to %lld ps\n", dumps, first, last);
    EXPECT_TRUE(ordered);
    EXPECT_NEAR(double(last - first), 2e6, 2e4);
    EXPECT_GE(dumps, 200);

    // A loop without the logic has nothing to trace
    Loop bypassed(example(), open_loop(4), 1);
    EXPECT_THROW(bypassed.trace(path), ModelError);
}

TEST(Pump, ComplianceKeepsVctrlInsideTheRails) {
    std::printf("pump: band 7 cannot reach 800 MHz, vctrl must stop at vdd\n");
    auto parameters = example();
    EXPECT_DOUBLE_EQ(pump_up(parameters, parameters.vdd), 0.0);
    EXPECT_DOUBLE_EQ(pump_down(parameters, 0.0), 0.0);
    EXPECT_NEAR(pump_up(parameters, 1.65), 7e-6, 1e-12);

    Controls controls = open_loop(7);
    controls.pfd_en = true;
    Loop loop(parameters, controls, 1);
    loop.start(0.9, 0.9, 0);
    loop.run(20e-6);
    std::printf("  vctrl %.4f V after 20 us\n", loop.vctrl());
    EXPECT_GT(loop.vctrl(), 1.6);
    EXPECT_LE(loop.vctrl(), parameters.vdd + 1e-6);
}

TEST(Fits, FilterElementsFromImpedance) {
    std::printf("fits: R1, C1 and C2 from a known impedance\n");
    const double r1 = 21.8e3, c1 = 32e-12, c2 = 1.6e-12;
    std::vector<double> hz;
    std::vector<std::complex<double>> impedance;
    for (int i = 0; i <= 100; ++i) {
        double f = 1e3 * std::pow(10.0, i / 20.0);
        std::complex<double> s(0, 2 * 3.14159265358979323846 * f);
        hz.push_back(f);
        impedance.push_back(1.0 / (s * c2 + s * c1 / (1.0 + s * r1 * c1)));
    }
    auto fit = fit_filter(hz, impedance, 10e3, 1.3e6);
    EXPECT_NEAR(fit.r1, r1, 0.01 * r1);
    EXPECT_NEAR(fit.c1, c1, 0.01 * c1);
    EXPECT_NEAR(fit.c2, c2, 0.01 * c2);

    // Twice R1 shows as twice R1, and a garbled or short sweep fails
    for (int i = 0; i <= 100; ++i) {
        std::complex<double> s(0, 2 * 3.14159265358979323846 * hz[i]);
        impedance[i] = 1.0 / (s * c2 + s * c1 / (1.0 + s * (2 * r1 * c1)));
    }
    EXPECT_NEAR(fit_filter(hz, impedance, 10e3, 1.3e6).r1, 2 * r1, 0.02 * r1);
    auto garbled = impedance;
    garbled[40] = std::complex<double>(NAN, 0);
    EXPECT_THROW(fit_filter(hz, garbled, 10e3, 1.3e6), ModelError);
    EXPECT_THROW(fit_filter({1e3, 1e4}, {impedance[0], impedance[20]}, 10e3, 1.3e6), ModelError);
    auto reversed = hz;
    std::swap(reversed[3], reversed[4]);
    EXPECT_THROW(fit_filter(reversed, impedance, 10e3, 1.3e6), ModelError);
}

TEST(Fits, RingFrequencyOverWholePeriods) {
    std::printf("fits: ring frequency from a settling run\n");

    // 1 ns periods after 6 ns, 10% longer ones before
    std::vector<double> edges{1.0e-9, 2.1e-9, 3.2e-9, 4.3e-9, 5.4e-9};
    for (double t = 6.4e-9; t < 13e-9; t += 1e-9)
        edges.push_back(t);
    EXPECT_NEAR(ring_frequency(edges, 6e-9, 13e-9, 2), 1e9, 1e3);
    EXPECT_LT(ring_frequency(edges, 0, 13e-9, 2), 0.99e9);

    // Period twice as long reads half the frequency
    auto slow = edges;
    for (double& edge : slow)
        edge *= 2;
    EXPECT_NEAR(ring_frequency(slow, 12e-9, 26e-9, 2), 0.5e9, 1e3);

    // A slow ring with one edge in the window falls back to its last two periods
    std::vector<double> sparse{2e-9, 6e-9, 10e-9, 14e-9};
    EXPECT_NEAR(ring_frequency(sparse, 11e-9, 13e-9, 2), 0.25e9, 1e3);
    EXPECT_NEAR(ring_frequency(sparse, 5e-9, 15e-9, 2), 0.25e9, 1e3);

    // Too few edges, unsorted or non-finite edges and an empty window fail
    EXPECT_THROW(ring_frequency({2e-9, 6e-9}, 0, 13e-9, 2), ModelError);
    EXPECT_THROW(ring_frequency({}, 0, 13e-9, 1), ModelError);
    EXPECT_THROW(ring_frequency({2e-9, 1e-9, 3e-9, 4e-9}, 0, 13e-9, 2), ModelError);
    EXPECT_THROW(ring_frequency({1e-9, NAN, 3e-9, 4e-9}, 0, 13e-9, 2), ModelError);
    EXPECT_THROW(ring_frequency(sparse, 13e-9, 11e-9, 2), ModelError);
    EXPECT_THROW(ring_frequency(sparse, 0, 13e-9, 0), ModelError);
}

TEST(Fits, DividerCountsAndDelay) {
    std::printf("fits: divider counts and delay on synthetic edges\n");
    std::vector<double> input;
    for (int i = 0; i < 200; ++i)
        input.push_back(i * 1e-9);

    // Every 16th input edge plus 271 ps
    std::vector<double> output;
    for (int i = 3; i < 200; i += 16)
        output.push_back(input[i] + 271e-12);
    auto check = check_divider(input, output, 16, 4);
    EXPECT_TRUE(check.correct);
    EXPECT_NEAR(check.ratio, 1.0, 1e-9);
    EXPECT_NEAR(edge_delay(input, output), 271e-12, 1e-15);
    EXPECT_FALSE(check_divider(input, output, 14, 4).correct);

    // One period a count short
    auto short_count = output;
    for (std::size_t i = 5; i < short_count.size(); ++i)
        short_count[i] -= 1e-9;
    EXPECT_FALSE(check_divider(input, short_count, 16, 4).correct);

    // Too few periods, unsorted edges and no output
    EXPECT_FALSE(check_divider(input, {output[0], output[1], output[2]}, 16, 4).correct);
    auto unsorted = output;
    std::swap(unsorted[2], unsorted[3]);
    EXPECT_THROW(check_divider(input, unsorted, 16, 4), ModelError);
    EXPECT_THROW(edge_delay(input, {}), ModelError);
}
