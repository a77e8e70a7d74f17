// Band overlap tests

#include "bands.hpp"

#include "waveform.hpp"

#include <gtest/gtest.h>

#include <cmath>

using namespace weylock;

TEST(Bands, OverlapOfNarrowerBand) {
    // Shared 900..1000 of a 300 MHz wide band and a 200 MHz wide one
    EXPECT_NEAR(overlap_pct({900, 1200}, {800, 1000}), 50.0, 1e-9);
    EXPECT_NEAR(overlap_pct({800, 1000}, {900, 1200}), 50.0, 1e-9);
}

TEST(Bands, GapIsNegative) {
    EXPECT_LT(overlap_pct({1000, 1200}, {700, 900}), 0);
}

TEST(Bands, WorstPairByCodeInBothOrders) {
    std::vector<BandRange> bands{{1000, 1400}, {800, 1100}, {650, 820}};
    EXPECT_NEAR(worst_overlap_pct(bands), 100.0 * 20 / 170, 1e-9);
    std::vector<BandRange> other{{1000, 1400}, {700, 1020}, {650, 900}};
    EXPECT_NEAR(worst_overlap_pct(other), 100.0 * 20 / 320, 1e-9);
}

TEST(Bands, SwappedCodesShowAsGap) {
    // Bands 1 and 2 exchanged: adjacent codes no longer share a range
    std::vector<BandRange> swapped{{1000, 1400}, {500, 700}, {800, 1100}, {650, 900}};
    EXPECT_LT(worst_overlap_pct(swapped), 0);
}

TEST(Bands, RefusesFallingBand) {
    EXPECT_THROW(overlap_pct({900, 800}, {700, 900}), MeasureError);
    EXPECT_THROW(worst_overlap_pct({{900, 1000}}), MeasureError);
    EXPECT_THROW(gain({900, 1000}, 1.0, 1.0), MeasureError);
}

TEST(Bands, GainOverTheWindow) {
    EXPECT_NEAR(gain({650e6, 950e6}, 0.45, 1.35), 333.33e6, 1e4);
}

TEST(Bands, RefusesNonFiniteBands) {
    EXPECT_THROW(overlap_pct({NAN, 1000}, {700, 900}), MeasureError);
    EXPECT_THROW(overlap_pct({900, INFINITY}, {700, 900}), MeasureError);
    EXPECT_THROW(overlap_pct({900, 1000}, {700, NAN}), MeasureError);
    EXPECT_THROW(worst_overlap_pct({{1000, 1400}, {800, NAN}, {650, 820}}), MeasureError);
    EXPECT_THROW(worst_overlap_pct({{1000, 1400}, {1100, 800}, {650, 820}}), MeasureError);
}

TEST(Bands, GainRefusesGarbledInput) {
    EXPECT_THROW(gain({950e6, 650e6}, 0.45, 1.35), MeasureError);
    EXPECT_THROW(gain({650e6, NAN}, 0.45, 1.35), MeasureError);
    EXPECT_THROW(gain({650e6, 950e6}, NAN, 1.35), MeasureError);
    EXPECT_THROW(gain({650e6, 950e6}, 1.35, 0.45), MeasureError);
}
