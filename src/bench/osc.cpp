// Oscillator bench: band ranges over the control window

#include "bands.hpp"
#include "benches.hpp"
#include "edges.hpp"
#include "spice.hpp"

#include <cstdio>
#include <vector>

namespace weylock {

namespace {

const std::vector<std::string> osc_cells{"vco", "vco_vi", "outbuf", "div2", "bias"};

// The drawn ring's own configuration holds the vco alone, so its driver and loads come as schematics
const std::vector<std::string> ring_cells{"vco"};
const std::vector<std::string> ring_neighbours{"circuits/vco_vi.spice", "circuits/bias.spice", "circuits/outbuf.spice",
                                               "circuits/div2.spice"};

}  // namespace

std::vector<double> oscillator_sweep(const Setting& setting, const std::vector<std::pair<int, double>>& runs,
                                     const std::string& name, const std::vector<std::string>& includes) {
    Deck deck(setting, name);
    for (const auto& path : includes)
        deck.include(path);
    deck.body("benches/osc.sp");
    for (std::size_t i = 0; i < runs.size(); ++i) {
        int band = runs[i].first;
        deck.control("alterparam b0=" + std::to_string(band & 1));
        deck.control("alterparam b1=" + std::to_string((band >> 1) & 1));
        deck.control("alterparam b2=" + std::to_string((band >> 2) & 1));
        deck.control("alterparam vctrl_v=" + std::to_string(runs[i].second));
        deck.control("reset");
        deck.control("run");
        deck.control("wrdata " + name + "_" + std::to_string(i) + ".txt v(fout)");
    }
    deck.run();

    // Frequency from the divided output, after the start-up
    std::vector<double> found;
    for (std::size_t i = 0; i < runs.size(); ++i) {
        auto table = Waveforms::read(deck.path(name + "_" + std::to_string(i) + ".txt"));
        const auto& divided = table["v(fout)"];
        auto edges = crossings(divided, 0.5 * setting.corner.vdd, Edge::rising);
        found.push_back(2.0 * frequency(window(edges, divided.time.back() * 0.3, divided.time.back())));
    }
    return found;
}

namespace {

// Saturation of the V-to-I's pass and copy at the window's top, where the pass device has the least room
void vi_headroom(const Setting& setting) {
    Deck deck(setting, "osc_top");
    deck.body("benches/osc.sp");
    deck.control("alterparam vctrl_v=" + number_text(0.75 * setting.corner.vdd));
    deck.control("reset");

    // Keep every node, because the body saves only the outputs
    deck.control("save all");
    deck.control("op");

    // Read both devices of the mirror
    const std::string pass = "@m.xvco_vi.xpass.msky130_fd_pr__pfet_01v8_lvt";
    const std::string copy = "@m.xvco_vi.xcopy.msky130_fd_pr__pfet_01v8_lvt";
    deck.control("let pass_vsd = v(vdd) - v(xvco_vi.vres)");
    deck.control("let pass_vdsat = " + pass + "[vdsat]");
    deck.control("let copy_vsd = v(vdd) - v(ibias)");
    deck.control("let copy_vdsat = " + copy + "[vdsat]");
    deck.control("let copy_ratio = " + copy + "[id] / " + pass + "[id]");
    deck.control("print pass_vsd pass_vdsat copy_vsd copy_vdsat copy_ratio");
    auto values = measured(deck.run());

    progress(text("V-to-I at the window top: pass Vsd %.3f V", measured(values, "pass_vsd")) +
             text(" against Vdsat %.3f V,", measured(values, "pass_vdsat")) +
             text(" copy Vsd %.3f V", measured(values, "copy_vsd")) +
             text(" against Vdsat %.3f V,", measured(values, "copy_vdsat")) +
             text(" copy ratio %.3f", measured(values, "copy_ratio")));
}

}  // namespace

void osc_bench(const std::string& corner) {
    Setting setting = setting_for("osc", osc_cells, corner);
    const double vdd = setting.corner.vdd;
    const double low = 0.25 * vdd;
    const double high = 0.75 * vdd;
    progress("osc bench at " + setting.corner.name + text(", temperature %.0f C", setting.corner.temp));
    double cpu = child_cpu_minutes();

    // Every band at both ends of the window
    std::vector<std::pair<int, double>> runs;
    for (int band = 0; band < 8; ++band) {
        runs.push_back({band, low});
        runs.push_back({band, high});
    }
    auto found = oscillator_sweep(setting, runs, "osc");
    progress(text("band sweep took %.2f CPU minutes", child_cpu_minutes() - cpu));
    std::vector<BandRange> bands;
    for (int band = 0; band < 8; ++band) {
        bands.push_back({found[2 * band] / 1e6, found[2 * band + 1] / 1e6});
        progress("band " + std::to_string(band) + text(": %.1f MHz", bands.back().low) + text(" to %.1f MHz", bands.back().high));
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
        if (bands[band].low <= 800 && bands[band].high >= 800)
            progress("band " + std::to_string(band) + text(" holds 800 MHz with %.0f MHz/V", gain(bands[band], low, high)));

    vi_headroom(setting);
    progress(text("osc bench took %.2f CPU minutes", child_cpu_minutes() - cpu));
}

void ring_bench(const std::string& corner) {
    Setting setting = setting_for("ring", ring_cells, corner);
    const double vdd = setting.corner.vdd;
    progress("ring bench at " + setting.corner.name + text(", temperature %.0f C", setting.corner.temp));

    // Band 0 at the top of the control window, band 7 at its foot
    auto found = oscillator_sweep(setting, {{0, 0.75 * vdd}, {7, 0.25 * vdd}}, "ring", ring_neighbours);
    progress(text("band 7 at the foot of the window runs at %.1f MHz", found[1] / 1e6));
    figure("f_high_mhz", found[0] / 1e6);
}

void tuning_bench(const std::string& corner) {
    Setting setting = setting_for("tuning", osc_cells, corner);
    const double vdd = setting.corner.vdd;
    progress("tuning curves at " + setting.corner.name);
    std::vector<std::pair<int, double>> runs;
    for (int band = 0; band < 8; ++band)
        for (int point = 0; point <= 6; ++point)
            runs.push_back({band, vdd * (0.2 + 0.1 * point)});
    auto found = oscillator_sweep(setting, runs, "tuning");

    std::string table = "band,vctrl_v,f_mhz\n";
    for (std::size_t i = 0; i < runs.size(); ++i) {
        char row[64];
        std::snprintf(row, sizeof row, "%d,%.4f,%.2f\n", runs[i].first, runs[i].second, found[i] / 1e6);
        table += row;
    }
    write_text(setting.folder + "/tuning.csv", table);
    progress("wrote " + setting.folder + "/tuning.csv");
}

}  // namespace weylock
