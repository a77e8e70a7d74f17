// Weylock bench driver

#include "benches.hpp"
#include "waveform.hpp"

#include <cstdio>
#include <cstring>
#include <functional>
#include <map>
#include <string>

int main(int argc, char** argv) {
    const std::map<std::string, std::function<void(const std::string&)>> benches{
        {"osc", weylock::osc_bench},
        {"ring", weylock::ring_bench},
        {"pump", weylock::pump_bench},
        {"monitor", weylock::monitor_bench},
        {"monitor-offsets", weylock::monitor_offsets_bench},
        {"monitor-supply", weylock::monitor_supply_bench},
        {"loop", [](const std::string& corner) { weylock::loop_bench(corner); }},
        {"tuning", weylock::tuning_bench},
        {"model", weylock::model_bench},
        {"model-case", weylock::model_case_bench},
        {"model-full", weylock::model_full_bench},
        {"bias", weylock::bias_bench},
        {"loop-whole", [](const std::string& corner) { weylock::loop_bench(corner, true); }},
        {"ripple", weylock::ripple_bench},
        {"start", weylock::start_bench},
    };

    std::string corner = "tt";
    std::string bench;
    for (int i = 1; i < argc; ++i) {
        if (!std::strcmp(argv[i], "--corner") && i + 1 < argc)
            corner = argv[++i];
        else if (bench.empty())
            bench = argv[i];
        else
            bench = "?";
    }
    if (!benches.count(bench)) {
        std::fprintf(stderr, "usage: weylock-bench osc|ring|pump|bias|model|model-full|model-case|monitor|monitor-offsets|monitor-supply|loop|loop-whole|ripple|start|tuning [--corner tt|ss|ff]\n");
        return 2;
    }

    try {
        benches.at(bench)(corner);
    } catch (const std::exception& failure) {
        std::fprintf(stderr, "weylock-bench %s failed: %s\n", bench.c_str(), failure.what());
        std::printf("bench %s stopped without figures\n", bench.c_str());
        return 1;
    }
    return 0;
}
