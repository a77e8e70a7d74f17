// Binary raw file tests

#include "raw.hpp"
#include "waveform.hpp"

#include <gtest/gtest.h>

#include <cmath>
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

namespace {

const std::string state_header =
    "Title: * test\nFlags: real\nNo. Variables: 6\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n"
    "\t1\tv(a)\tvoltage\n\t2\tv(x1.b)\tvoltage\n\t3\tv(m1#drain)\tvoltage\n\t4\ti(vdd)\tcurrent\n"
    "\t5\tv(drive)\tvoltage\nBinary:\n";

// Points at 0, 10 and 20 ps, with v(a) = 1 + point and v(x1.b) = 0.5 - point / 10
std::vector<double> state_table(double b_at_10ps = 0.4) {
    std::vector<double> values;
    for (int point = 0; point < 3; ++point) {
        double b = point == 1 ? b_at_10ps : 0.5 - 0.1 * point;
        values.insert(values.end(), {point * 10e-12, 1.0 + point, b, 7.0, -0.1 * point, 1.8});
    }
    return values;
}

}  // namespace

TEST(NodeState, TakesTheLastPointAtOrBeforeTheTime) {
    RawFile raw(write_raw("state_good.raw", state_header, state_table()));
    auto state = state_at(raw, 15e-12, {"drive"});
    EXPECT_DOUBLE_EQ(state.time, 10e-12);
    ASSERT_EQ(state.nodes.size(), 2u);
    EXPECT_DOUBLE_EQ(state.volts("a"), 2.0);
    EXPECT_DOUBLE_EQ(state.volts("x1.b"), 0.4);

    EXPECT_DOUBLE_EQ(state_at(raw, 10e-12, {}).volts("a"), 2.0);
    EXPECT_DOUBLE_EQ(state_at(raw, 9.9e-12, {}).volts("a"), 1.0);
    EXPECT_DOUBLE_EQ(state_at(raw, 1e-9, {}).volts("x1.b"), 0.3);
}

TEST(NodeState, LeavesOutDeviceNodesCurrentsAndNamedNodes) {
    RawFile raw(write_raw("state_left.raw", state_header, state_table()));
    auto state = state_at(raw, 15e-12, {"drive"});
    EXPECT_THROW(state.volts("m1#drain"), MeasureError);
    EXPECT_THROW(state.volts("vdd"), MeasureError);
    EXPECT_THROW(state.volts("drive"), MeasureError);
    EXPECT_DOUBLE_EQ(state_at(raw, 15e-12, {}).volts("drive"), 1.8);
}

TEST(NodeState, EarlyTimeOrNonFiniteVoltageFails) {
    RawFile raw(write_raw("state_early.raw", state_header, state_table()));
    EXPECT_THROW(state_at(raw, -1e-12, {}), MeasureError);
    RawFile broken(write_raw("state_nan.raw", state_header, state_table(std::nan(""))));
    EXPECT_THROW(state_at(broken, 15e-12, {}), MeasureError);
    EXPECT_NO_THROW(state_at(broken, 5e-12, {}));
}
