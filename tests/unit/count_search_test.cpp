// Count search tests

#include "count_search.hpp"

#include "waveform.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cstdio>
#include <random>
#include <string>
#include <vector>

using namespace weylock;

namespace {

// Run the search against a latch with a sharp threshold and return the count and readings
struct Outcome {
    int count;
    int readings;
    int rounds;
};

Outcome search(const std::vector<double>& offsets, bool ones_early, double threshold, int most) {
    CountSearch found(offsets, ones_early);
    int rounds = 0;
    for (auto probes = found.next(most); !probes.empty(); probes = found.next(most)) {
        ++rounds;
        for (std::size_t index : probes)
            found.record(index, ones_early ? offsets[index] < threshold : offsets[index] > threshold);
    }
    return {found.count(), found.readings(), rounds};
}

std::vector<double> shuffled_set(unsigned seed) {
    std::vector<double> offsets;
    for (int k = 0; k < 32; ++k)
        offsets.push_back(-15.5 + k);
    std::mt19937 generator(seed);
    std::shuffle(offsets.begin(), offsets.end(), generator);
    return offsets;
}

}  // namespace

TEST(CountSearch, EveryCountOfThirtyTwoEdges) {
    auto offsets = shuffled_set(3);
    for (int most : {1, 3}) {
        int worst_readings = 0, worst_rounds = 0;
        for (int expected = 0; expected <= 32; ++expected) {
            double threshold = -16.0 + expected;
            auto early = search(offsets, true, threshold, most);
            EXPECT_EQ(early.count, expected) << "ones early, " << most << " a round";
            auto late = search(offsets, false, -threshold, most);
            EXPECT_EQ(late.count, expected) << "ones late, " << most << " a round";
            worst_readings = std::max({worst_readings, early.readings, late.readings});
            worst_rounds = std::max({worst_rounds, early.rounds, late.rounds});
        }
        std::printf("  every count of 32 edges at %d a round: at most %d readings in %d rounds\n", most,
                    worst_readings, worst_rounds);
        EXPECT_LE(worst_readings, most == 1 ? 6 : 8);
        EXPECT_LE(worst_rounds, most == 1 ? 6 : 3);
    }
}

TEST(CountSearch, FirstProbesSplitTheSet) {
    std::vector<double> offsets;
    for (int k = 0; k < 32; ++k)
        offsets.push_back(k);
    EXPECT_EQ(CountSearch(offsets, true).next(1), std::vector<std::size_t>{16});
    EXPECT_EQ(CountSearch(offsets, false).next(1), std::vector<std::size_t>{15});
    EXPECT_EQ(CountSearch(offsets, true).next(3), (std::vector<std::size_t>{7, 16, 24}));
}

TEST(CountSearch, ReadsOfASwappedPairCountAsReadingEveryEdge) {
    // Ranks 0 to 4 read one, 5 zero, 6 one and 7 to 9 zero, as a latch near its threshold can
    std::vector<double> offsets{0, 1, 2, 3, 4, 5, 6, 7, 8, 9};
    CountSearch found(offsets, true);
    for (std::size_t index : {0, 4, 6})
        found.record(index, true);
    for (std::size_t index : {5, 9})
        found.record(index, false);
    EXPECT_TRUE(found.decided());
    EXPECT_EQ(found.count(), 6);

    // Ones late, the same readings in the other order
    CountSearch reversed(offsets, false);
    for (std::size_t index : {9, 5, 3})
        reversed.record(index, true);
    for (std::size_t index : {4, 0})
        reversed.record(index, false);
    EXPECT_EQ(reversed.count(), 6);
}

TEST(CountSearch, ReadsEveryEdgeBetweenAZeroAndAOneAboveIt) {
    std::vector<double> offsets{0, 1, 2, 3, 4, 5, 6, 7};
    CountSearch found(offsets, true);
    found.record(2, false);
    found.record(5, true);
    EXPECT_FALSE(found.decided());
    EXPECT_THROW(found.count(), MeasureError);
    EXPECT_EQ(found.next(1), std::vector<std::size_t>{3});
    EXPECT_EQ(found.next(8), (std::vector<std::size_t>{3, 4}));
    found.record(3, true);
    found.record(4, false);
    EXPECT_EQ(found.count(), 4);
}

TEST(CountSearch, PlateausAndTies) {
    std::vector<double> offsets{3, 1, 1, 2};
    EXPECT_EQ(search(offsets, true, -1, 1).count, 0);
    EXPECT_EQ(search(offsets, true, 10, 1).count, 4);
    EXPECT_EQ(search(offsets, true, 1.5, 1).count, 2);
    EXPECT_EQ(search(offsets, false, 1.5, 2).count, 2);
}

TEST(CountSearch, RefusesGarbledOrMissingReadings) {
    std::vector<double> offsets{0, 1, 2, 3};
    EXPECT_THROW(CountSearch({}, true), MeasureError);
    EXPECT_THROW(CountSearch({0, NAN, 1}, true), MeasureError);

    CountSearch found(offsets, true);
    EXPECT_THROW(found.next(0), MeasureError);
    EXPECT_THROW(found.record(4, true), MeasureError);
    EXPECT_FALSE(found.decided());
    EXPECT_THROW(found.count(), MeasureError);
    found.record(1, true);
    found.record(1, true);
    EXPECT_THROW(found.record(1, false), MeasureError);
    EXPECT_EQ(found.readings(), 1);
    EXPECT_THROW(found.count(), MeasureError);
}
