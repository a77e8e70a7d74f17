// Band search counts at start-up
#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace weylock {

enum class Preset { low, middle, high };

// One count of the band search, in reference cycles from the release of reset
struct Count {
    int band;
    Preset preset;
    int first_cycle;
    int cycles;
};

// The logic's start-up and band search (rtl/startup_seq.sv and rtl/band_search.sv), one count
// at a time. The window of each count is placed to within the two cycles of its synchroniser.
class BandSearch {
public:
    static constexpr int bias_cycles = 100;
    static constexpr int settle_cycles = 100;
    static constexpr int search_window = 32;
    static constexpr int edge_window = 64;
    static constexpr int band_settle = 6;
    static constexpr int preset_settle = 50;

    BandSearch();

    bool done() const { return step_ == 7; }
    Count next() const;

    // fdiv edges over the count's window, as the counter reads them
    void record(int edges);

    int chosen() const;
    int release_cycle() const;  // hold falls and the PFD starts

private:
    int step_ = 0;
    int cycle_;
    int result_ = 0;
    int lower_ = 0;
    int lower_low_ = 0, upper_low_ = 0, upper_high_ = 0, lower_high_ = 0;
};

// fdiv edges that a ring at frequency counts over a window at divide ratio n
int window_edges(double frequency, int cycles, double reference_period, int n);

// Largest |at_count - settled| / settled over the counts, in percent
double largest_drift_pct(const std::vector<double>& at_count, const std::vector<double>& settled);

// Nets of the bank capacitors' bottom plates whose bits are low in band, bank<stage><bit> in
// each of the three stages
std::vector<std::string> off_plates(int band);

// The count after a band change that leaves the most bank capacitance off, which is the
// lowest band among them because each bit outweighs the bits below it
std::size_t plate_count(const std::vector<Count>& counts);

// Share of its settled distance from the rail that a line has reached. A line that has not
// reached least_share is off, which is an error and never a figure.
double line_share(double value, double rail, double settled, double least_share = 0.5);

}  // namespace weylock
