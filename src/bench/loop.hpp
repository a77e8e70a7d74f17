// Whole-deck runs shared by the loop and ripple benches
#pragma once

#include "phase.hpp"
#include "raw.hpp"
#include "spice.hpp"

#include <string>
#include <utility>
#include <vector>

namespace weylock {

// Every leaf in circuits/, for a run by hand
std::vector<std::string> loop_cells();

// Transient line of the whole deck up to stop, at the loop's 20 ps maximum step
std::string run_for(double stop);

// Oscillator frequency over the control window for one band
struct BandCurve {
    int band = 0;
    std::vector<double> volts;
    std::vector<double> hertz;
};

// Band nearest 800 MHz mid-window, measured on at least three of nine points across the window
BandCurve fit_band(const Setting& setting);

// Control voltage and gain at hz, linear between the measured points
double preset_for(const BandCurve& curve, double hz);
double gain_at(const BandCurve& curve, double hz);

// benches/loop.sp with the loop's blocks and the monitor's inputs, C1 and vctrl preset
Deck whole_deck(const Setting& setting, const std::string& name, int band, double vctrl, double vzero,
                double ref_delay, double pfd_on);

struct OpenLoop {
    std::vector<double> reference;  // at the PFD's reference pin
    std::vector<double> feedback;
    double output_hz = 0;
};

struct OpenOptions {
    std::vector<std::pair<std::string, double>> params;  // onto the deck after its own
    double settled = 0;       // output frequency timed from here, from 0.4 of the run when 0
    bool keep_state = false;  // one reference pulse, and every node written to name.raw
    std::vector<std::string> solver;  // control lines ahead of the run, such as option reltol=1e-5
    std::string max_step;             // in place of the loop's 20 ps
};

// Whole deck with the PFD held in reset
OpenLoop open_loop_run(const Setting& setting, int band, double vctrl, double vzero, double length,
                       const std::string& name, const OpenOptions& options = {});

// Node voltages of an open-loop run that kept its state, at its last time point before the given
// time, less the bench's own drivers. The raw file (tens of MB) is removed once read.
NodeState open_state(const std::string& raw_path, double before);

// Whole deck started from an open-loop state, with vctrl and C1 as the preset, every other node
// set by .ic and the ring enabled from the start
Deck state_deck(const Setting& setting, const std::string& name, int band, const NodeState& state, double ref_delay,
                double pfd_on);

// Start of closed-loop runs placed on a feedback edge of an open-loop run
struct ClosedStart {
    double driver_delay;  // reference source to the PFD pin
    double first_edge;    // first feedback edge that the PFD sees
    double pfd_on;        // a quarter period before it
    double stop;          // after the given number of reference cycles
};
ClosedStart closed_start(const OpenLoop& open, double earliest, double length, int cycles);

// Edges of one closed-loop run of the whole deck, with its count of sixteen output cycles in
// every feedback cycle and no slip
struct CycleCount {
    std::vector<double> reference;  // rising, from the PFD enable to the stop
    std::vector<double> output;     // rising clk_out edges of the whole run
    PhaseRecord record;
    bool counts = false;
};
CycleCount count_cycles(const std::string& name, const Waveforms& table, double vdd, double pfd_on, double stop,
                        int cycles);

}  // namespace weylock
