// Replay stimulus tests

#include "replay.hpp"

#include <gtest/gtest.h>

#include <cstdio>
#include <sstream>
#include <string>
#include <vector>

using namespace weylock::replay;

namespace {

struct Step {
    long time;
    std::string name;
    unsigned value;
};

const char* identifier(int port) {
    static const char* ids[] = {"!", "\"", "#", "$", "%", "&", "'", "(", ")", "*",
                                "+", ",", "-", ".", "/", "0a", "1a", "2a", "3a"};
    return ids[port];
}

std::string bits(unsigned value, int width) {
    std::string text;
    for (int bit = width - 1; bit >= 0; --bit)
        text += (value >> bit) & 1 ? '1' : '0';
    return text;
}

// A trace in the layout of a Verilator dump: every port in TOP, and again with an internal
// net in TOP.weylock_logic, where a copy of locked has an identifier of its own
std::string trace(const std::vector<Step>& steps, const std::string& timescale = "1ps") {
    std::ostringstream out;
    out << "$timescale " << timescale << " $end\n$scope module TOP $end\n";
    for (int port = 0; port < port_count; ++port) {
        const auto& info = port_info(port);
        out << "$var wire " << info.width << ' ' << identifier(port) << ' ' << info.name;
        if (info.width > 1)
            out << " [" << info.width - 1 << ":0]";
        out << " $end\n";
    }
    out << "$scope module weylock_logic $end\n";
    for (int port = 0; port < port_count; ++port) {
        const auto& info = port_info(port);
        std::string id = port == locked ? "9z" : identifier(port);
        out << "$var wire " << info.width << ' ' << id << ' ' << info.name << " $end\n";
    }
    out << "$var wire 8 8z fdiv_delta [7:0] $end\n$upscope $end\n$upscope $end\n$enddefinitions $end\n";

    long now = -1;
    for (const auto& step : steps) {
        if (step.time != now)
            out << '#' << step.time << '\n';
        now = step.time;
        int port = 0;
        while (port < port_count && step.name != port_info(port).name)
            ++port;
        if (port == port_count) {
            out << step.name << '\n';
            continue;
        }
        int width = port_info(port).width;
        if (width == 1)
            out << step.value << identifier(port) << '\n';
        else
            out << 'b' << bits(step.value, width) << ' ' << identifier(port) << '\n';
    }
    return out.str();
}

std::vector<Step> start_values() {
    std::vector<Step> steps;
    for (int port = 0; port < port_count; ++port)
        steps.push_back({0, port_info(port).name, 0});
    return steps;
}

// ref_clk and fdiv at 50 MHz from 10 ns, fdiv 30 ps late, with lock rising at 1 us
std::vector<Step> locked_run(long end_ps, long fdiv_period_ps = 20000) {
    auto steps = start_values();
    for (long time = 10000; time <= end_ps; time += 10000) {
        steps.push_back({time, "ref_clk", unsigned(time / 10000 % 2)});
        if (time == 1000000)
            steps.push_back({time, "locked", 1});
    }
    for (long time = 10030; time <= end_ps; time += fdiv_period_ps / 2)
        steps.push_back({time, "fdiv", unsigned((time - 10030) / (fdiv_period_ps / 2) % 2 == 0)});
    std::stable_sort(steps.begin(), steps.end(), [](const Step& a, const Step& b) { return a.time < b.time; });
    return steps;
}

Trace read(const std::string& text) {
    std::istringstream in(text);
    return read_ports(in);
}

}  // namespace

TEST(Replay, LockWindowAndFdivRate) {
    std::printf("lock at 1 us, trace to 4 us, fdiv every 20 ns\n");
    auto run = read(trace(locked_run(4000000)));
    auto window = lock_window(run);
    EXPECT_EQ(window.start_ps, 1000000);
    EXPECT_EQ(window.stop_ps, 4000000);
    EXPECT_NEAR(rising_rate(run, Port::fdiv, window), 50e6, 0.1e6);
    EXPECT_NEAR(rising_rate(run, Port::ref_clk, window), 50e6, 0.1e6);
}

TEST(Replay, FdivAtTwiceTheRateReadsTwice) {
    auto run = read(trace(locked_run(4000000, 10000)));
    EXPECT_NEAR(rising_rate(run, Port::fdiv, lock_window(run)), 100e6, 0.2e6);
}

TEST(Replay, NanosecondTimescale) {
    std::printf("one trace in ns: times come out in ps\n");
    auto steps = start_values();
    steps.push_back({3, "locked", 1});
    steps.push_back({5003, "ref_clk", 1});
    auto run = read(trace(steps, "1ns"));
    EXPECT_EQ(lock_window(run).start_ps, 3000);
    EXPECT_EQ(run.end_ps, 5003000);
}

TEST(Replay, LockLostOrTooShortFails) {
    auto lost = locked_run(4000000);
    lost.push_back({4000000, "locked", 0});
    EXPECT_THROW(lock_window(read(trace(lost))), ReplayError);
    EXPECT_THROW(lock_window(read(trace(locked_run(2500000)))), ReplayError);
    EXPECT_THROW(lock_window(read(trace(start_values()))), ReplayError);
}

TEST(Replay, SweepWindowNeedsLockThroughout) {
    std::printf("a sweep from 6 to 9 us in lock, then the same sweep with lock lost at 7.5 us\n");
    auto steps = locked_run(6000000);
    steps.push_back({6000000, "mon_en", 1});
    auto ended = steps;
    ended.push_back({9000000, "mon_en", 0});
    auto window = sweep_window(read(trace(ended)));
    EXPECT_EQ(window.start_ps, 6000000);
    EXPECT_EQ(window.stop_ps, 9000000);

    auto lost = steps;
    lost.push_back({7500000, "locked", 0});
    lost.push_back({9000000, "mon_en", 0});
    EXPECT_THROW(sweep_window(read(trace(lost))), ReplayError);
    EXPECT_THROW(sweep_window(read(trace(steps))), ReplayError);
}

TEST(Replay, SweepBeforeLockIsNotTaken) {
    auto steps = start_values();
    steps.push_back({100, "mon_en", 1});
    steps.push_back({500, "mon_en", 0});
    steps.push_back({1000, "locked", 1});
    EXPECT_THROW(sweep_window(read(trace(steps))), ReplayError);
}

TEST(Replay, DataFollowsTheClockEdgeThatSharesItsTime) {
    std::printf("a write that drops reg_we at the capturing edge, and band 5 with lock\n");
    auto steps = start_values();
    steps.push_back({10000, "reg_we", 1});
    steps.push_back({20000, "ref_clk", 1});
    steps.push_back({20000, "reg_we", 0});
    steps.push_back({20000, "band", 5});
    steps.push_back({20000, "locked", 1});
    steps.push_back({2100000, "ref_clk", 0});
    auto run = read(trace(steps));
    std::ostringstream out;
    write_stimulus(out, run, lock_window(run));
    std::string text = out.str();
    EXPECT_EQ(text.substr(0, text.find('\n')), "20000 2100000");
    auto clock = text.find("20000 0 1\n");
    auto drop = text.find("20001 5 0\n");
    ASSERT_NE(clock, std::string::npos);
    ASSERT_NE(drop, std::string::npos);
    EXPECT_LT(clock, drop);
    EXPECT_NE(text.find("20001 8 " + std::to_string((5u << 14) | 1u) + "\n"), std::string::npos);
    EXPECT_EQ(output_bits(), 30);
}

TEST(Replay, BrokenTracesFail) {
    auto good = trace(locked_run(4000000));
    EXPECT_NO_THROW(read(good));

    std::printf("a missing port, an x on a port after the start, a garbled value, time running backwards, no timescale\n");
    auto missing = good;
    for (std::size_t at; (at = missing.find(" mon_q ")) != std::string::npos;)
        missing.replace(at, 7, " mon_r ");
    EXPECT_THROW(read(missing), ReplayError);

    auto unknown = start_values();
    unknown.push_back({100, "x!", 0});
    EXPECT_THROW(read(trace(unknown)), ReplayError);

    auto settled = start_values();
    settled.insert(settled.begin(), {0, "x!", 0});
    EXPECT_NO_THROW(read(trace(settled)));
    auto unsettled = start_values();
    unsettled.push_back({0, "x!", 0});
    EXPECT_THROW(read(trace(unsettled)), ReplayError);

    auto garbled = start_values();
    garbled.push_back({100, "q!", 0});
    EXPECT_THROW(read(trace(garbled)), ReplayError);

    auto backwards = trace(start_values()) + "#50\n1!\n#40\n0!\n";
    EXPECT_THROW(read(backwards), ReplayError);

    auto untimed = good.substr(good.find("$scope"));
    EXPECT_THROW(read(untimed), ReplayError);

    EXPECT_THROW(read(good.substr(0, good.find("$enddefinitions"))), ReplayError);
}

TEST(Replay, PortWithoutAStartValueFails) {
    auto steps = start_values();
    steps.erase(steps.begin() + mon_q);
    steps.push_back({100, "mon_q", 1});
    EXPECT_THROW(read(trace(steps)), ReplayError);
}
