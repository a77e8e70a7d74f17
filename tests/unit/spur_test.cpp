// TIE and reference spur tests

#include "spur.hpp"

#include "waveform.hpp"

#include <gtest/gtest.h>

#include <cmath>

using namespace weylock;

namespace {

// 800 MHz edges over 1 us with a sinusoidal TIE of amplitude at the 50 MHz reference
std::vector<double> modulated(double amplitude, double ripple_hz = 50e6) {
    std::vector<double> edges;
    const double period = 1.25e-9;
    for (int i = 0; i < 800; ++i) {
        double t = 3e-9 + i * period;
        edges.push_back(t + amplitude * std::sin(2 * M_PI * ripple_hz * t + 0.3));
    }
    return edges;
}

}  // namespace

TEST(Spur, KnownSidebandLevel) {
    // beta = 2 pi 800 MHz 1 ps = 5.03e-3 rad, so a sideband of beta/2 is -52.0 dBc
    double expected = 20 * std::log10(M_PI * 800e6 * 1e-12);
    EXPECT_NEAR(reference_spur_dbc(modulated(1e-12), 50e6), expected, 0.1);
}

TEST(Spur, TwiceTheTieIsSixDecibelsMore) {
    double one = reference_spur_dbc(modulated(1e-12), 50e6);
    double two = reference_spur_dbc(modulated(2e-12), 50e6);
    EXPECT_NEAR(two - one, 6.02, 0.1);
}

TEST(Spur, OtherTonesStayOutOfTheBin) {
    // A 1 ps tone at 25 MHz leaks less than a hundredth of itself into the 50 MHz bin
    EXPECT_LT(reference_spur_dbc(modulated(1e-12, 25e6), 50e6), -52.0 - 40.0 + 3.0);
}

TEST(Spur, TieRemovesTheLine) {
    std::vector<double> edges;
    for (int i = 0; i < 50; ++i)
        edges.push_back(1e-9 + i * 1.25e-9 + (i == 20 ? 3e-12 : 0));
    auto tie = time_interval_error(edges);
    EXPECT_GT(tie[20], 2.5e-12);
    EXPECT_LT(std::fabs(tie[0]), 0.5e-12);
}

TEST(Spur, RefusesShortRecords) {
    EXPECT_THROW(reference_spur_dbc({1e-9, 2e-9, 3e-9}, 50e6), MeasureError);
    EXPECT_THROW(time_interval_error({1e-9}), MeasureError);
}

TEST(Spur, MissingEdgesGiveNoSpur) {
    // Five edges dropped from a 1 ps record once gave -17.5 dBc for a -52 dBc truth
    auto edges = modulated(1e-12);
    for (int k : {700, 500, 300, 200, 100})
        edges.erase(edges.begin() + k);
    EXPECT_THROW(reference_spur_dbc(edges, 50e6), MeasureError);
    EXPECT_THROW(time_interval_error(edges), MeasureError);
}

TEST(Spur, ExtraEdgeGivesNoSpur) {
    auto edges = modulated(1e-12);
    edges.insert(edges.begin() + 400, edges[400] - 0.3e-9);
    EXPECT_THROW(reference_spur_dbc(edges, 50e6), MeasureError);
}

TEST(Spur, RefusesGarbledEdges) {
    auto unsorted = modulated(1e-12);
    std::swap(unsorted[10], unsorted[11]);
    EXPECT_THROW(reference_spur_dbc(unsorted, 50e6), MeasureError);
    auto repeated = modulated(1e-12);
    repeated[11] = repeated[10];
    EXPECT_THROW(reference_spur_dbc(repeated, 50e6), MeasureError);
    auto broken = modulated(1e-12);
    broken[400] = NAN;
    EXPECT_THROW(reference_spur_dbc(broken, 50e6), MeasureError);
    EXPECT_THROW(time_interval_error(broken), MeasureError);
    EXPECT_THROW(time_interval_error({3e-9, 2e-9, 1e-9}), MeasureError);
    EXPECT_THROW(reference_spur_dbc(modulated(1e-12), 0), MeasureError);
    EXPECT_THROW(reference_spur_dbc(modulated(1e-12), NAN), MeasureError);
}
