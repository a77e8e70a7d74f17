// Oscillator bench: band ranges over the control window

#include "bands.hpp"
#include "benches.hpp"
#include "edges.hpp"
#include "spice.hpp"

#include <cstdio>
#include <vector>

namespace weylock {

namespace {

const std::vector<std::string> osc_cells{"vco", "outbuf", "div2", "bias"};

}  // namespace

void osc_bench(const std::string& corner) {
    Setting setting = setting_for("osc", osc_cells, corner);
    const double vdd = setting.corner.vdd;
    const double low = 0.25 * vdd;
    const double high = 0.75 * vdd;
    progress("osc bench at " + setting.corner.name + ", window " + std::to_string(low) + " to " + std::to_string(high) + " V");

    // Sweep every band at both ends of the window in one ngspice process
    Deck deck(setting, "osc");
    deck.body("benches/osc.sp");
    for (int band = 0; band < 8; ++band)
        for (int end = 0; end < 2; ++end) {
            char file[64];
            std::snprintf(file, sizeof file, "osc_b%d_%d.txt", band, end);
            deck.control("alterparam b0=" + std::to_string(band & 1));
            deck.control("alterparam b1=" + std::to_string((band >> 1) & 1));
            deck.control("alterparam b2=" + std::to_string((band >> 2) & 1));
            deck.control("alterparam vctrl_v=" + std::to_string(end ? high : low));
            deck.control("reset");
            deck.control("run");
            deck.control(std::string("wrdata ") + file + " v(out) v(fout)");
        }
    deck.run();

    // Frequency from the divided output, which the full-rate load also sees
    std::vector<BandRange> bands;
    for (int band = 0; band < 8; ++band) {
        double f[2];
        for (int end = 0; end < 2; ++end) {
            char file[64];
            std::snprintf(file, sizeof file, "osc_b%d_%d.txt", band, end);
            auto table = Waveforms::read(deck.path(file));
            auto edges = crossings(table["v(fout)"], 0.5 * vdd, Edge::rising);
            double settle = table["v(fout)"].time.back() * 0.3;
            f[end] = 2.0 * frequency(window(edges, settle, 1.0));
        }
        bands.push_back({f[0] / 1e6, f[1] / 1e6});
        char line[128];
        std::snprintf(line, sizeof line, "band %d: %.1f MHz to %.1f MHz", band, f[0] / 1e6, f[1] / 1e6);
        progress(line);
    }

    double lowest = bands.front().low, highest = bands.front().high;
    for (const auto& band : bands) {
        lowest = std::min(lowest, band.low);
        highest = std::max(highest, band.high);
    }
    figure("f_low_mhz", lowest);
    figure("f_high_mhz", highest);
    figure("overlap_pct", worst_overlap_pct(bands));

    // Gain of each band that holds 800 MHz
    for (int band = 0; band < 8; ++band)
        if (bands[band].low <= 800 && bands[band].high >= 800) {
            char line[96];
            std::snprintf(line, sizeof line, "band %d holds 800 MHz with %.0f MHz/V", band, gain(bands[band], low, high));
            progress(line);
        }
}

}  // namespace weylock
