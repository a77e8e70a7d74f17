// Waveform reader tests

#include "waveform.hpp"

#include <gtest/gtest.h>

#include <cmath>

using weylock::MeasureError;
using weylock::Waveforms;

TEST(Waveforms, ReadsNamedColumns) {
    auto table = Waveforms::parse(" time v(a) v(b)\n 0 0 1.8\n 1e-9 0.9 0.5\n 2e-9 1.8 0\n", "case");
    ASSERT_EQ(table.size(), 3u);
    EXPECT_DOUBLE_EQ(table["v(a)"].value[1], 0.9);
    EXPECT_DOUBLE_EQ(table["V(B)"].value[2], 0.0);
    EXPECT_DOUBLE_EQ(table["v(b)"].time[2], 2e-9);
}

TEST(Waveforms, DropsRepeatedTimePoints) {
    auto table = Waveforms::parse("time v(a)\n0 0\n1e-9 1\n1e-9 1\n2e-9 2\n", "case");
    EXPECT_EQ(table.size(), 3u);
}

TEST(Waveforms, RefusesGarbledInput) {
    EXPECT_THROW(Waveforms::parse("", "empty"), MeasureError);
    EXPECT_THROW(Waveforms::parse("time v(a)\n", "header only"), MeasureError);
    EXPECT_THROW(Waveforms::parse("time v(a)\n0 0\n1e-9 x\n", "word"), MeasureError);
    EXPECT_THROW(Waveforms::parse("time v(a)\n0 0\n1e-9 1 2\n", "columns"), MeasureError);
    EXPECT_THROW(Waveforms::parse("time v(a)\n0 0\n2e-9 1\n1e-9 1\n", "time falls"), MeasureError);
    EXPECT_THROW(Waveforms::parse("time v(a)\n0 0\n1e-9 nan\n", "nan"), MeasureError);
    EXPECT_THROW(Waveforms::read("/nonexistent/wave.txt"), MeasureError);
}

TEST(Waveforms, RefusesUnknownVector) {
    auto table = Waveforms::parse("time v(a)\n0 0\n1e-9 1\n", "case");
    EXPECT_THROW(table["v(c)"], MeasureError);
}

TEST(Waveforms, ParsesWholeNumbersOnly) {
    EXPECT_DOUBLE_EQ(weylock::parse_number("-9.5e-12", "case"), -9.5e-12);
    EXPECT_THROW(weylock::parse_number("1.5x", "case"), MeasureError);
    EXPECT_THROW(weylock::parse_number("", "case"), MeasureError);
    EXPECT_THROW(weylock::parse_number("inf", "case"), MeasureError);
}

TEST(Waveforms, RefusesRepeatedNamesAndStillTime) {
    EXPECT_THROW(Waveforms::parse("time v(a) V(A)\n0 0 0\n1e-9 1 1\n", "names"), MeasureError);
    EXPECT_THROW(Waveforms::parse("time v(a)\n1e-9 0\n1e-9 1\n", "still"), MeasureError);
}

TEST(Waveforms, CheckTimesRefusesGarbledEdges) {
    EXPECT_NO_THROW(weylock::check_times({1e-9, 2e-9, 3e-9}, 3, "case"));
    EXPECT_THROW(weylock::check_times({1e-9, 2e-9}, 3, "too few"), MeasureError);
    EXPECT_THROW(weylock::check_times({1e-9, 3e-9, 2e-9}, 0, "unsorted"), MeasureError);
    EXPECT_THROW(weylock::check_times({1e-9, 2e-9, 2e-9}, 0, "repeated"), MeasureError);
    EXPECT_THROW(weylock::check_times({1e-9, NAN, 3e-9}, 0, "nan"), MeasureError);
    EXPECT_THROW(weylock::check_times({1e-9, INFINITY}, 0, "inf"), MeasureError);
}

TEST(Waveforms, CheckTraceRefusesGarbledSamples) {
    EXPECT_NO_THROW(weylock::check_trace({{0, 1, 2}, {0, 1, 0}}, 2, "case"));
    EXPECT_THROW(weylock::check_trace({{0, 1, 2}, {0, 1}}, 2, "lengths"), MeasureError);
    EXPECT_THROW(weylock::check_trace({{0}, {0}}, 2, "too few"), MeasureError);
    EXPECT_THROW(weylock::check_trace({{0, 2, 1}, {0, 1, 0}}, 2, "time falls"), MeasureError);
    EXPECT_THROW(weylock::check_trace({{0, 1, 1}, {0, 1, 0}}, 2, "time repeats"), MeasureError);
    EXPECT_THROW(weylock::check_trace({{0, 1, 2}, {0, NAN, 0}}, 2, "nan"), MeasureError);
}
