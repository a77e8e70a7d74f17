// Edge-matched difference tests

#include "edge_pair.hpp"
#include "waveform.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <limits>

using namespace weylock;

namespace {

constexpr double period = 1.25e-9;
constexpr double start = 40e-9;
constexpr std::size_t window_edges = 161;  // ten reference cycles at N=16

// 800 MHz edges with a slow common drift, as two runs from one start share it
std::vector<double> quiet_edges() {
    std::vector<double> edges;
    for (int k = 0; k < 240; ++k) {
        double t = 0.3e-9 + k * period;
        edges.push_back(t + 2e-4 * t * t / 200e-9);
    }
    return edges;
}

// The same run with a 10 MHz sine of the given amplitude added to every edge after start
std::vector<double> rippled_edges(double amplitude) {
    auto edges = quiet_edges();
    for (double& t : edges)
        if (t >= start)
            t += amplitude * std::sin(2 * M_PI * 10e6 * (t - start));
    return edges;
}

}  // namespace

TEST(EdgePair, KnownSineGivesItsPeakToPeak) {
    std::printf("sine of 9 ps amplitude over two ripple periods\n");
    auto difference = matched_difference(rippled_edges(9e-12), quiet_edges(), start, window_edges);
    ASSERT_EQ(difference.size(), window_edges);
    EXPECT_NEAR(peak_to_peak(difference), 18e-12, 0.2e-12);
}

TEST(EdgePair, SignFollowsTheFirstRun) {
    auto late = quiet_edges();
    for (double& t : late)
        if (t >= start)
            t += 5e-12;
    auto difference = matched_difference(late, quiet_edges(), start, window_edges);
    EXPECT_NEAR(difference[10], 5e-12, 1e-16);
    EXPECT_NEAR(matched_difference(quiet_edges(), late, start, window_edges)[10], -5e-12, 1e-16);
}

TEST(EdgePair, SwappedRunsGiveTheSamePeakToPeak) {
    auto rippled = rippled_edges(12e-12);
    auto quiet = quiet_edges();
    double forward = peak_to_peak(matched_difference(rippled, quiet, start, window_edges));
    double backward = peak_to_peak(matched_difference(quiet, rippled, start, window_edges));
    EXPECT_NEAR(forward, 24e-12, 0.3e-12);
    EXPECT_NEAR(backward, forward, 1e-16);
}

TEST(EdgePair, SlowDisplacementPastHalfAPeriodIsRead) {
    std::printf("sine of 0.8 ns amplitude, more than half a period, then an edge dropped from it\n");
    auto difference = matched_difference(rippled_edges(0.8e-9), quiet_edges(), start, window_edges);
    EXPECT_NEAR(peak_to_peak(difference), 1.6e-9, 0.02e-9);

    auto missing = rippled_edges(0.8e-9);
    missing.erase(missing.begin() + 90);
    EXPECT_THROW(matched_difference(missing, quiet_edges(), start, window_edges), MeasureError);
}

TEST(EdgePair, MissingEdgeFails) {
    std::printf("an edge dropped inside the window, then before the start\n");
    auto inside = rippled_edges(9e-12);
    inside.erase(inside.begin() + 100);
    EXPECT_THROW(matched_difference(inside, quiet_edges(), start, window_edges), MeasureError);
    EXPECT_THROW(matched_difference(quiet_edges(), inside, start, window_edges), MeasureError);

    auto early = rippled_edges(9e-12);
    early.erase(early.begin() + 5);
    EXPECT_THROW(matched_difference(early, quiet_edges(), start, window_edges), MeasureError);
}

TEST(EdgePair, ExtraEdgeFails) {
    auto extra = rippled_edges(9e-12);
    extra.insert(extra.begin() + 60, extra[59] + 0.5 * period);
    EXPECT_THROW(matched_difference(extra, quiet_edges(), start, window_edges), MeasureError);
}

TEST(EdgePair, UnsortedEdgesFail) {
    auto swapped = rippled_edges(9e-12);
    std::swap(swapped[70], swapped[71]);
    EXPECT_THROW(matched_difference(swapped, quiet_edges(), start, window_edges), MeasureError);
    EXPECT_THROW(matched_difference(quiet_edges(), swapped, start, window_edges), MeasureError);
}

TEST(EdgePair, NonFiniteEdgesFail) {
    auto broken = rippled_edges(9e-12);
    broken[80] = std::numeric_limits<double>::quiet_NaN();
    EXPECT_THROW(matched_difference(broken, quiet_edges(), start, window_edges), MeasureError);
    broken[80] = std::numeric_limits<double>::infinity();
    EXPECT_THROW(matched_difference(quiet_edges(), broken, start, window_edges), MeasureError);
    EXPECT_THROW(matched_difference(quiet_edges(), quiet_edges(), std::nan(""), window_edges), MeasureError);
}

TEST(EdgePair, TooFewEdgesInTheWindowFail) {
    auto quiet = quiet_edges();
    std::vector<double> short_run(quiet.begin(), quiet.begin() + 150);
    EXPECT_THROW(matched_difference(short_run, quiet, start, window_edges), MeasureError);
    EXPECT_THROW(matched_difference(quiet, short_run, start, window_edges), MeasureError);
    EXPECT_THROW(matched_difference(quiet, quiet, start, 1), MeasureError);
    EXPECT_THROW(matched_difference(quiet, quiet, 1e-6, window_edges), MeasureError);
}

TEST(EdgePair, PeakToPeakRefusesGarbage) {
    EXPECT_NEAR(peak_to_peak({3e-12, -4e-12, 1e-12}), 7e-12, 1e-18);
    EXPECT_NEAR(peak_to_peak({-4e-12, 3e-12, 1e-12}), 7e-12, 1e-18);
    EXPECT_THROW(peak_to_peak({}), MeasureError);
    EXPECT_THROW(peak_to_peak({1e-12}), MeasureError);
    EXPECT_THROW(peak_to_peak({1e-12, std::nan("")}), MeasureError);
}
