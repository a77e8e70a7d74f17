// Start-up count tests

#include "start.hpp"
#include "waveform.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <string>
#include <vector>

using weylock::BandSearch;
using weylock::MeasureError;
using weylock::Preset;

namespace {

// Run the search on a ring whose band b runs at middle(b), 15% slower at the low preset and
// 15% faster at the high one, and return the bands that it counted
std::vector<int> search(BandSearch& search, const std::function<double(int)>& middle) {
    std::vector<int> counted;
    while (!search.done()) {
        auto count = search.next();
        double scale = count.preset == Preset::low ? 0.85 : count.preset == Preset::high ? 1.15 : 1.0;
        counted.push_back(count.band);
        search.record(weylock::window_edges(scale * middle(count.band), count.cycles, 20e-9, 16));
    }
    return counted;
}

}  // namespace

TEST(BandSearch, PlacesItsCountsAtTheLogicsCycles) {
    BandSearch search;
    auto first = search.next();
    EXPECT_EQ(first.band, 4);
    EXPECT_EQ(first.preset, Preset::middle);
    EXPECT_EQ(first.first_cycle, 207);
    EXPECT_EQ(first.cycles, 32);
    std::vector<int> starts;
    while (!search.done()) {
        starts.push_back(search.next().first_cycle);
        search.record(0);
    }
    EXPECT_EQ(starts, (std::vector<int>{207, 245, 283, 365, 435, 549, 619}));
    EXPECT_EQ(search.release_cycle(), 685);
}

TEST(BandSearch, KeepsTheLowerBandWhenItHasMoreMargin) {
    BandSearch lower;
    auto counted = search(lower, [](int band) { return 1250e6 - 100e6 * band; });
    EXPECT_EQ(counted, (std::vector<int>{4, 6, 5, 4, 5, 5, 4}));
    EXPECT_EQ(lower.chosen(), 4);
}

TEST(BandSearch, KeepsTheUpperBandWhenItHasMoreMargin) {
    BandSearch upper;
    auto counted = search(upper, [](int band) { return 1300e6 - 100e6 * band; });
    EXPECT_EQ(counted, (std::vector<int>{4, 6, 5, 4, 5, 5, 4}));
    EXPECT_EQ(upper.chosen(), 5);
}

TEST(BandSearch, ClimbsToTheSlowestBandForAFastRing) {
    BandSearch fast;
    auto counted = search(fast, [](int band) { return 3000e6 - 100e6 * band; });
    EXPECT_EQ(counted, (std::vector<int>{4, 6, 7, 6, 7, 7, 6}));
}

TEST(BandSearch, RefusesMisuse) {
    BandSearch search;
    EXPECT_THROW(search.chosen(), MeasureError);
    EXPECT_THROW(search.release_cycle(), MeasureError);
    EXPECT_THROW(search.record(-1), MeasureError);
    for (int step = 0; step < 7; ++step)
        search.record(0);
    EXPECT_THROW(search.next(), MeasureError);
    EXPECT_THROW(search.record(0), MeasureError);
}

TEST(WindowEdges, CountsTheDividedRing) {
    EXPECT_EQ(weylock::window_edges(800e6, 32, 20e-9, 16), 32);
    EXPECT_EQ(weylock::window_edges(1600e6, 32, 20e-9, 16), 64);
    EXPECT_EQ(weylock::window_edges(790e6, 64, 20e-9, 16), 63);
    EXPECT_THROW(weylock::window_edges(0, 32, 20e-9, 16), MeasureError);
    EXPECT_THROW(weylock::window_edges(NAN, 32, 20e-9, 16), MeasureError);
    EXPECT_THROW(weylock::window_edges(800e6, 0, 20e-9, 16), MeasureError);
}

TEST(LargestDrift, TakesTheWorstCountInEitherOrder) {
    EXPECT_NEAR(weylock::largest_drift_pct({1000e6, 990e6}, {1000e6, 1000e6}), 1.0, 1e-9);
    EXPECT_NEAR(weylock::largest_drift_pct({990e6, 1000e6}, {1000e6, 1000e6}), 1.0, 1e-9);
    EXPECT_NEAR(weylock::largest_drift_pct({995e6, 450e6}, {1000e6, 1000e6}), 55.0, 1e-9);
}

TEST(LargestDrift, CountsAFastRingAndDividesByTheSettledFrequency) {
    EXPECT_NEAR(weylock::largest_drift_pct({1010e6}, {1000e6}), 1.0, 1e-9);
    EXPECT_NEAR(weylock::largest_drift_pct({500e6}, {1000e6}), 50.0, 1e-9);
    EXPECT_NEAR(weylock::largest_drift_pct({1000e6}, {500e6}), 100.0, 1e-9);
}

TEST(LargestDrift, RefusesMissingOrGarbledInput) {
    EXPECT_THROW(weylock::largest_drift_pct({}, {}), MeasureError);
    EXPECT_THROW(weylock::largest_drift_pct({1e9, 1e9}, {1e9}), MeasureError);
    EXPECT_THROW(weylock::largest_drift_pct({NAN}, {1e9}), MeasureError);
    EXPECT_THROW(weylock::largest_drift_pct({1e9}, {0}), MeasureError);
    EXPECT_THROW(weylock::largest_drift_pct({-1e9}, {1e9}), MeasureError);
}

TEST(LineShare, ReadsBothRails) {
    EXPECT_NEAR(weylock::line_share(0.445, 0, 0.89), 0.5, 1e-9);
    EXPECT_NEAR(weylock::line_share(1.21, 1.71, 0.71), 0.5, 1e-9);
    EXPECT_NEAR(weylock::line_share(0.80, 1.71, 0.71), 0.91, 1e-9);
}

TEST(LineShare, RefusesALineThatIsOff) {
    EXPECT_THROW(weylock::line_share(0.066, 0, 0.889), MeasureError);
    EXPECT_THROW(weylock::line_share(1.60, 1.71, 0.71), MeasureError);
    EXPECT_THROW(weylock::line_share(-0.2, 0, 0.889), MeasureError);
}

TEST(LineShare, RefusesGarbledInput) {
    EXPECT_THROW(weylock::line_share(NAN, 0, 0.89), MeasureError);
    EXPECT_THROW(weylock::line_share(0.5, 0, 0), MeasureError);
    EXPECT_THROW(weylock::line_share(0.5, 0, INFINITY), MeasureError);
}

TEST(OffPlates, ListsTheLowBitsOfEachStage) {
    EXPECT_EQ(weylock::off_plates(5), (std::vector<std::string>{"bank11", "bank21", "bank31"}));
    EXPECT_EQ(weylock::off_plates(6), (std::vector<std::string>{"bank10", "bank20", "bank30"}));
    EXPECT_EQ(weylock::off_plates(0).size(), 9u);
    EXPECT_TRUE(weylock::off_plates(7).empty());
}

TEST(OffPlates, RefusesABandOutsideTheBank) {
    EXPECT_THROW(weylock::off_plates(-1), MeasureError);
    EXPECT_THROW(weylock::off_plates(8), MeasureError);
}

TEST(PlateCount, TakesTheLowestBandAfterAChangeInEitherOrder) {
    auto at = [](int band) { return weylock::Count{band, Preset::middle, 0, 32}; };
    EXPECT_EQ(weylock::plate_count({at(4), at(2), at(3), at(3)}), 1u);
    EXPECT_EQ(weylock::plate_count({at(4), at(3), at(2), at(2)}), 2u);
    EXPECT_EQ(weylock::plate_count({at(4), at(6), at(5), at(6)}), 2u);
}

TEST(PlateCount, SkipsTheFirstCountAndCountsWithoutAChange) {
    auto at = [](int band) { return weylock::Count{band, Preset::middle, 0, 32}; };
    EXPECT_EQ(weylock::plate_count({at(0), at(4), at(4), at(5)}), 1u);
    EXPECT_EQ(weylock::plate_count({at(6), at(1), at(1), at(4)}), 1u);
}

TEST(PlateCount, RefusesMissingOrGarbledInput) {
    auto at = [](int band) { return weylock::Count{band, Preset::middle, 0, 32}; };
    EXPECT_THROW(weylock::plate_count({}), MeasureError);
    EXPECT_THROW(weylock::plate_count({at(4)}), MeasureError);
    EXPECT_THROW(weylock::plate_count({at(4), at(4), at(4)}), MeasureError);
    EXPECT_THROW(weylock::plate_count({at(4), at(9)}), MeasureError);
    EXPECT_THROW(weylock::plate_count({at(-1), at(2)}), MeasureError);
}
