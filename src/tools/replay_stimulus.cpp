// Stimulus for the gate-level replay of a logic bench trace

#include "replay.hpp"

#include <cmath>
#include <cstdio>
#include <cstring>
#include <fstream>

using namespace weylock::replay;

int main(int argc, char** argv) {
    if (argc != 4 || (std::strcmp(argv[1], "lock") && std::strcmp(argv[1], "sweep"))) {
        std::fprintf(stderr, "usage: replay-stimulus lock|sweep TRACE.vcd STIMULUS\n");
        return 2;
    }
    const bool sweep = !std::strcmp(argv[1], "sweep");

    // fdiv runs at the reference rate in lock at N=16
    const double fdiv_hz = 50e6;
    const double fdiv_tolerance = 0.01;

    try {
        std::ifstream vcd(argv[2]);
        if (!vcd)
            throw ReplayError(std::string("can't read ") + argv[2]);
        Trace trace = read_ports(vcd);
        Window window = sweep ? sweep_window(trace) : lock_window(trace);

        // Check that fdiv runs at its lock rate over the window
        double rate = rising_rate(trace, Port::fdiv, window);
        std::printf("replay: %s window %.3f to %.3f us, fdiv %.3f MHz, %zu port changes\n", argv[1],
                    window.start_ps * 1e-6, window.stop_ps * 1e-6, rate * 1e-6, trace.changes.size());
        if (std::fabs(rate / fdiv_hz - 1) > fdiv_tolerance)
            throw ReplayError("fdiv is not at 50 MHz over the window");

        std::ofstream out(argv[3]);
        write_stimulus(out, trace, window);
        out.close();
        if (!out)
            throw ReplayError(std::string("can't write ") + argv[3]);
    } catch (const std::exception& failure) {
        std::fprintf(stderr, "replay-stimulus: %s\n", failure.what());
        return 1;
    }
    return 0;
}
