// Weylock bench driver

#include "benches.hpp"
#include "spice.hpp"
#include "waveform.hpp"

#include <sys/resource.h>

#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <functional>
#include <map>
#include <string>

namespace {

// Report the bench's CPU time, its ngspice runs apart, so that CI's log gives each bench's share
void report_cpu(const std::string& bench, const std::string& corner) {
    rusage own{};
    getrusage(RUSAGE_SELF, &own);
    double driver = (own.ru_utime.tv_sec + own.ru_stime.tv_sec + 1e-6 * (own.ru_utime.tv_usec + own.ru_stime.tv_usec)) / 60;
    double runs = weylock::child_cpu_minutes();

    // Under signoff the corner and any mismatch seed come from the environment
    std::string where = corner;
    if (const char* named = std::getenv("SIGNOFF_CORNER"); named && *named)
        where = named;
    if (const char* seed = std::getenv("SIGNOFF_SEED"); seed && *seed)
        where += std::string(", seed ") + seed;
    std::printf("bench %s at %s took %.2f CPU minutes, %.2f of them in its ngspice runs\n", bench.c_str(),
                where.c_str(), driver + runs, runs);
    std::fflush(stdout);
}

}  // namespace

int main(int argc, char** argv) {
    weylock::BenchOptions options;
    const std::map<std::string, std::function<void(const std::string&)>> benches{
        {"osc", weylock::osc_bench},
        {"ring", weylock::ring_bench},
        {"pump", weylock::pump_bench},
        {"monitor", weylock::monitor_bench},
        {"monitor-offsets", weylock::monitor_offsets_bench},
        {"monitor-supply", weylock::monitor_supply_bench},
        {"monitor-noise", weylock::monitor_noise_bench},
        {"monitor-power", weylock::monitor_power_bench},
        {"loop", [](const std::string& corner) { weylock::loop_bench(corner); }},
        {"tuning", weylock::tuning_bench},
        {"model", weylock::model_bench},
        {"model-case", weylock::model_case_bench},
        {"model-full", weylock::model_full_bench},
        {"bias", weylock::bias_bench},
        {"loop-whole", [](const std::string& corner) { weylock::loop_bench(corner, true); }},
        {"ripple", [&options](const std::string& corner) { weylock::ripple_bench(corner, options); }},
        {"start", weylock::start_bench},
        {"start-full", weylock::start_full_bench},
        {"start-power", weylock::start_power_bench},
        {"line-drift", [&options](const std::string& corner) { weylock::line_drift_bench(corner, options); }},
        {"loop-locked", [&options](const std::string& corner) { weylock::locked_loop_bench(corner, options); }},
    };

    std::string corner = "tt";
    std::string bench;
    for (int i = 1; i < argc; ++i) {
        if (!std::strcmp(argv[i], "--corner") && i + 1 < argc)
            corner = argv[++i];
        else if (!std::strncmp(argv[i], "--", 2) && i + 1 < argc && !bench.empty()) {
            options[argv[i] + 2] = argv[i + 1];
            ++i;
        } else if (bench.empty())
            bench = argv[i];
        else
            bench = "?";
    }
    if (!benches.count(bench) || (!options.empty() && bench != "line-drift" && bench != "loop-locked" && bench != "ripple")) {
        std::fprintf(stderr, "usage: weylock-bench osc|ring|pump|bias|model|model-full|model-case|monitor|monitor-offsets|monitor-supply|monitor-noise|monitor-power|loop|loop-whole|ripple|start|start-full|start-power|tuning|line-drift|loop-locked [--corner tt|ss|ff] [--option value ...]\n");
        return 2;
    }

    try {
        benches.at(bench)(corner);
    } catch (const std::exception& failure) {
        std::fprintf(stderr, "weylock-bench %s failed: %s\n", bench.c_str(), failure.what());
        std::printf("bench %s stopped without figures\n", bench.c_str());
        report_cpu(bench, corner);
        return 1;
    }
    report_cpu(bench, corner);
    return 0;
}
