// Port trace of the logic bench for a gate-level replay
#pragma once

#include <cstdint>
#include <istream>
#include <ostream>
#include <stdexcept>
#include <string>
#include <vector>

namespace weylock::replay {

struct ReplayError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Ports of weylock_logic in stimulus order. Clocks come first, and every output is packed
// into one expected word, reg_rdata in the top bits and locked in bit 0.
enum Port {
    ref_clk,
    fdiv,
    mon_clk,
    rst_n,
    mon_q,
    reg_we,
    reg_addr,
    reg_wdata,
    reg_rdata,
    vco_en,
    hold,
    sel,
    pfd_en,
    band,
    m,
    mon_en,
    mon_cal,
    mon_code,
    locked,
    port_count
};

struct PortInfo {
    const char* name;
    int width;
    bool output;
};

const PortInfo& port_info(int port);
int output_bits();

// One port value from a timestamp on, in ps
struct Change {
    std::int64_t time_ps;
    int port;
    std::uint32_t value;
};

// Port changes in time order, and the time of the trace's last timestamp
struct Trace {
    std::vector<Change> changes;
    std::int64_t end_ps = 0;
};

struct Window {
    std::int64_t start_ps = 0;
    std::int64_t stop_ps = 0;
};

// Reads every port of weylock_logic from a VCD, each from the shallowest scope that holds a
// variable of its name. A missing port, an x or z on a port, a time that runs backwards or a
// line that can't be read is an error.
Trace read_ports(std::istream& vcd);

// From the rise of locked to the end of the trace, with locked high throughout
Window lock_window(const Trace& trace);

// From the first rise of mon_en while locked to its fall, with locked high throughout
Window sweep_window(const Trace& trace);

// Mean rate of the port's rising edges over the window, in Hz
double rising_rate(const Trace& trace, int port, const Window& window);

// Stimulus for flow/replay_tb.v: a first line with the window, then "time code value" lines.
// Clock edges keep their time. The other inputs and the expected outputs follow 1 ps later,
// because the bench changes them after the clock edge that shares their timestamp.
void write_stimulus(std::ostream& out, const Trace& trace, const Window& window);

}  // namespace weylock::replay
