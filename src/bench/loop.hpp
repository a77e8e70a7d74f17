// Whole-deck runs shared by the loop and ripple benches
#pragma once

#include "phase.hpp"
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

// benches/loop.sp with every block and the idle monitor, C1 and vctrl preset
Deck whole_deck(const Setting& setting, const std::string& name, int band, double vctrl, double vzero,
                double ref_delay, double pfd_on);

struct OpenLoop {
    std::vector<double> reference;  // at the PFD's reference pin
    std::vector<double> feedback;
    double output_hz = 0;
};

// Whole deck with the PFD held in reset; params go onto the deck after its own
OpenLoop open_loop_run(const Setting& setting, int band, double vctrl, double vzero, double length,
                       const std::string& name, const std::vector<std::pair<std::string, double>>& params = {});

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
