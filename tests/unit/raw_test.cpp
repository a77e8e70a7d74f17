// Binary raw file tests

#include "raw.hpp"
#include "waveform.hpp"

#include <gtest/gtest.h>

#include <cstdio>
#include <fstream>
#include <string>
#include <vector>

using namespace weylock;

namespace {

const std::string header_lines =
    "Title: * test\nDate: today\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 3\nNo. Points: 4\n"
    "Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n\t2\ti(vdd)\tcurrent\nBinary:\n";

// Time, v(a) = 1 + point and i(vdd) = -point / 10 at each of four points
std::vector<double> table(double third_time = 2e-12) {
    std::vector<double> values;
    const double times[] = {0, 1e-12, third_time, 3e-12};
    for (int point = 0; point < 4; ++point) {
        values.push_back(times[point]);
        values.push_back(1.0 + point);
        values.push_back(-0.1 * point);
    }
    return values;
}

std::string write_raw(const std::string& name, const std::string& header, const std::vector<double>& values) {
    std::string path = testing::TempDir() + name;
    std::ofstream file(path, std::ios::binary);
    file << header;
    file.write(reinterpret_cast<const char*>(values.data()), std::streamsize(values.size() * sizeof(double)));
    return path;
}

}  // namespace

TEST(RawFile, ReadsEveryVectorAtEveryPoint) {
    RawFile raw(write_raw("raw_good.raw", header_lines, table()));
    ASSERT_EQ(raw.points(), 4u);
    ASSERT_EQ(raw.variables().size(), 3u);
    EXPECT_EQ(raw.variables()[1].first, "v(a)");
    EXPECT_EQ(raw.variables()[2].second, "current");
    EXPECT_DOUBLE_EQ(raw.time(2), 2e-12);
    EXPECT_DOUBLE_EQ(raw.value(3, 1), 4.0);
    EXPECT_DOUBLE_EQ(raw.value(1, 2), -0.1);
    EXPECT_THROW(raw.value(4, 0), std::out_of_range);
}

TEST(RawFile, MissingFileFails) { EXPECT_THROW(RawFile(testing::TempDir() + "raw_none.raw"), MeasureError); }

TEST(RawFile, ShortDataFails) {
    auto values = table();
    values.pop_back();
    EXPECT_THROW(RawFile(write_raw("raw_short.raw", header_lines, values)), MeasureError);
}

TEST(RawFile, TimesOutOfOrderFail) {
    EXPECT_THROW(RawFile(write_raw("raw_order.raw", header_lines, table(0.5e-12))), MeasureError);
}

TEST(RawFile, GarbledHeaderFails) {
    std::string garbled = header_lines;
    garbled.replace(garbled.find("No. Points: 4"), 13, "No. Points: x");
    EXPECT_THROW(RawFile(write_raw("raw_garbled.raw", garbled, table())), MeasureError);

    std::string text_table = header_lines;
    text_table.replace(text_table.find("Binary:"), 7, "Values:");
    EXPECT_THROW(RawFile(write_raw("raw_values.raw", text_table, table())), MeasureError);

    std::string complex_table = header_lines;
    complex_table.replace(complex_table.find("Flags: real"), 11, "Flags: complex");
    EXPECT_THROW(RawFile(write_raw("raw_complex.raw", complex_table, table())), MeasureError);
}
