// Oscillator bench: band ranges over the control window

#include "bands.hpp"
#include "benches.hpp"
#include "edges.hpp"
#include "ripple_fit.hpp"
#include "spice.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>
#include <string>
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

// Band steps of the osc bench. From its start at 1 ns the ring settles within 0.1% in about 11 ns
// at ss and 125 C, and after a step to band 4 (all three bits switch) in about 2.5 ns. A short
// window holds a whole pair of ring periods down to 375 MHz, and a long one down to 176 MHz, the
// lowest band being 198 MHz at ss and -40 C.
constexpr double ring_settle = 12e-9;
constexpr double band_settle = 3e-9;
constexpr double short_window = 8e-9;
constexpr double long_window = 17e-9;
constexpr double band_edge = 100e-12;

double window_start(std::size_t step, double length) { return ring_settle + step * (length + band_settle); }

// Osc deck whose held band sources step through the sweep's bands, each band_settle before its window
std::string stepped_bands(const std::string& deck, double vdd, const std::vector<int>& bands, double length) {
    std::istringstream lines(deck);
    std::ostringstream stepped;
    std::string line;
    std::getline(lines, line);
    int replaced = 0;
    for (; std::getline(lines, line) && line != ".end";) {
        int bit = -1;
        for (int candidate = 0; candidate < 3; ++candidate) {
            std::string number = std::to_string(candidate);
            if (line == "vband" + number + " sb" + number + " 0 {b" + number + "*vdd}")
                bit = candidate;
        }
        if (bit < 0) {
            stepped << line << "\n";
            continue;
        }
        std::string number = std::to_string(bit);
        double level = ((bands.front() >> bit) & 1) * vdd;
        stepped << "vband" << number << " sb" << number << " 0 pwl(0 " << number_text(level);
        for (std::size_t step = 1; step < bands.size(); ++step) {
            double next = ((bands[step] >> bit) & 1) * vdd;
            double at = window_start(step, length) - band_settle;
            stepped << " " << number_text(at) << " " << number_text(level) << " " << number_text(at + band_edge) << " "
                    << number_text(next);
            level = next;
        }
        stepped << " " << number_text(window_start(bands.size() - 1, length) + length) << " " << number_text(level) << ")\n";
        ++replaced;
    }
    if (replaced != 3)
        throw MeasureError("the osc deck no longer holds its three band sources vband0 to vband2");
    return stepped.str();
}

// One run at each control voltage through the same bands, in one ngspice process. Each band's
// frequency comes from whole pairs of ring periods in its window, because div2 loads the ring
// differently on alternate periods. A band whose window holds no whole pair is left out.
std::vector<std::map<int, double>> band_sweeps(const Setting& setting, const std::vector<double>& ends,
                                               const std::vector<int>& bands, double length, const std::string& name,
                                               const std::vector<std::string>& after = {}, std::string* log = nullptr,
                                               const std::vector<std::string>& includes = {}) {
    const double vdd = setting.corner.vdd;
    Deck deck(setting, name);
    for (const auto& path : includes)
        deck.include(path);
    deck.line(stepped_bands(read_text(setting.root + "/benches/osc.sp"), vdd, bands, length));
    for (std::size_t end = 0; end < ends.size(); ++end) {
        deck.control("alterparam vctrl_v=" + number_text(ends[end]));
        deck.control("reset");
        deck.control("tran 5p " + number_text(window_start(bands.size() - 1, length) + length) + " 0 20p");
        deck.control("wrdata " + name + "_" + std::to_string(end) + ".txt v(out)");
    }
    for (const auto& line : after)
        deck.control(line);
    std::string output = deck.run();
    if (log)
        *log = output;

    std::vector<std::map<int, double>> found(ends.size());
    for (std::size_t end = 0; end < ends.size(); ++end) {
        auto table = Waveforms::read(deck.path(name + "_" + std::to_string(end) + ".txt"));
        auto edges = crossings(table["v(out)"], 0.5 * vdd, Edge::rising);
        for (std::size_t step = 0; step < bands.size(); ++step) {
            auto held = window(edges, window_start(step, length), window_start(step, length) + length);
            if (held.size() >= 3)
                found[end][bands[step]] = frequency(whole_pairs(held));
        }
    }
    return found;
}

// Frequency of each band at both ends of the window, first in short windows and then in long
// ones for the bands that showed no whole pair, and the saturation of the V-to-I's pass and copy
// at the window's top, where the pass device has the least room
std::vector<BandRange> band_ranges(const Setting& setting, double low, double high) {
    const std::vector<double> ends{low, high};
    const std::vector<int> every{0, 1, 2, 3, 4, 5, 6, 7};

    // Keep every node for the operating point at the top, with band 0 and the enable low
    const std::string pass = "@m.xvco_vi.xpass.msky130_fd_pr__pfet_01v8_lvt";
    const std::string copy = "@m.xvco_vi.xcopy.msky130_fd_pr__pfet_01v8_lvt";
    const std::vector<std::string> top{"save all",
                                       "op",
                                       "let pass_vsd = v(vdd) - v(xvco_vi.vres)",
                                       "let pass_vdsat = " + pass + "[vdsat]",
                                       "let copy_vsd = v(vdd) - v(ibias)",
                                       "let copy_vdsat = " + copy + "[vdsat]",
                                       "let copy_ratio = " + copy + "[id] / " + pass + "[id]",
                                       "print pass_vsd pass_vdsat copy_vsd copy_vdsat copy_ratio"};
    std::string log;
    auto found = band_sweeps(setting, ends, every, short_window, "osc", top, &log);
    auto values = measured(log);
    progress(text("V-to-I at the window top: pass Vsd %.3f V", measured(values, "pass_vsd")) +
             text(" against Vdsat %.3f V,", measured(values, "pass_vdsat")) +
             text(" copy Vsd %.3f V", measured(values, "copy_vsd")) +
             text(" against Vdsat %.3f V,", measured(values, "copy_vdsat")) +
             text(" copy ratio %.3f", measured(values, "copy_ratio")));

    // Run the slow bands again in long windows, at the ends where any was slow
    std::vector<int> slow;
    std::vector<double> slow_ends;
    std::vector<std::size_t> slow_index;
    for (std::size_t end = 0; end < ends.size(); ++end) {
        bool any = false;
        for (int band : every)
            if (!found[end].count(band)) {
                any = true;
                if (std::find(slow.begin(), slow.end(), band) == slow.end())
                    slow.push_back(band);
            }
        if (any) {
            slow_ends.push_back(ends[end]);
            slow_index.push_back(end);
        }
    }
    if (!slow.empty()) {
        std::sort(slow.begin(), slow.end());
        std::string list;
        for (int band : slow)
            list += (list.empty() ? "" : ", ") + std::to_string(band);
        progress((slow.size() > 1 ? "bands " : "band ") + list + " again in " + text("%.0f ns windows", long_window * 1e9));
        auto more = band_sweeps(setting, slow_ends, slow, long_window, "osc_slow");
        for (std::size_t i = 0; i < slow_index.size(); ++i)
            for (const auto& band : more[i])
                if (!found[slow_index[i]].count(band.first))
                    found[slow_index[i]][band.first] = band.second;
    }

    std::vector<BandRange> bands;
    for (int band : every) {
        for (std::size_t end = 0; end < ends.size(); ++end)
            if (!found[end].count(band))
                throw MeasureError("band " + std::to_string(band) + text(" at vctrl %.3f V", ends[end]) +
                                   " shows no whole pair of ring periods in its long window");
        bands.push_back({found[0][band] / 1e6, found[1][band] / 1e6});
    }
    return bands;
}

// Ring on a rippled supply. The fit starts once the ring has settled from its enable and
// spans two ripple periods.
constexpr double ring_target_hz = 800e6;
constexpr double search_low = 0.4;  // control voltages of the band search, as shares of vdd
constexpr double search_high = 0.6;
constexpr double supply_ripple = 20e-3;
constexpr double supply_ripple_hz = 10e6;
constexpr double ripple_fit_from = 20e-9;
constexpr double ripple_stop = ripple_fit_from + 2 / supply_ripple_hz + 10e-9;

struct RingPoint {
    int band = 0;
    double vctrl = 0;
};

// Band whose 800 MHz point lies nearest the middle of the window, linear between 0.4 and 0.6
// of vdd and kept inside the window
RingPoint nearest_ring_point(const Setting& setting) {
    const double vdd = setting.corner.vdd;
    const std::vector<double> ends{search_low * vdd, search_high * vdd};
    const std::vector<int> every{0, 1, 2, 3, 4, 5, 6, 7};
    auto found = band_sweeps(setting, ends, every, short_window, "ring_bands", {}, nullptr, ring_neighbours);

    RingPoint best;
    bool any = false;
    for (int band : every) {
        if (!found[0].count(band) || !found[1].count(band))
            continue;
        double low = found[0][band], high = found[1][band];
        progress("band " + std::to_string(band) + text(": %.1f MHz", low / 1e6) + text(" to %.1f MHz", high / 1e6));
        if (!(high > low))
            continue;
        double vctrl = ends[0] + (ring_target_hz - low) * (ends[1] - ends[0]) / (high - low);
        vctrl = std::clamp(vctrl, 0.25 * vdd, 0.75 * vdd);
        if (!any || std::fabs(vctrl - 0.5 * vdd) < std::fabs(best.vctrl - 0.5 * vdd))
            best = {band, vctrl};
        any = true;
    }
    if (!any)
        throw MeasureError("no band rises with vctrl between 0.4 and 0.6 of vdd");
    return best;
}

// Supply gain in MHz/V from a 10 MHz ripple on vco, vco_vi and bias together
double supply_gain(const Setting& setting) {
    double cpu = child_cpu_minutes();
    RingPoint point = nearest_ring_point(setting);
    progress("band " + std::to_string(point.band) + text(" at vctrl %.4f V", point.vctrl) +
             text(" (%.3f of vdd) is nearest 800 MHz", point.vctrl / setting.corner.vdd));

    // Run the ring with the ripple on its supply
    Deck deck(setting, "ring_ripple");
    for (const auto& path : ring_neighbours)
        deck.include(path);
    deck.body("benches/ring_ripple.sp");
    for (int bit = 0; bit < 3; ++bit)
        deck.control("alterparam b" + std::to_string(bit) + "=" + std::to_string((point.band >> bit) & 1));
    deck.control("alterparam vctrl_v=" + number_text(point.vctrl));
    deck.control("alterparam ripple=" + number_text(supply_ripple));
    deck.control("alterparam ripple_hz=" + number_text(supply_ripple_hz));
    deck.control("reset");
    deck.control("tran 5p " + number_text(ripple_stop) + " 0 20p");
    deck.control("wrdata ring_ripple.txt v(fout)");
    deck.run();

    // Fit the frequency of each pair of ring periods, from the divided output
    auto fit = ripple_fit_file(deck.path("ring_ripple.txt"), "v(fout)", 0.5 * setting.corner.vdd, ripple_fit_from,
                               supply_ripple_hz, 0, 2);
    progress(text("ring under ripple: mean %.2f MHz", fit.mean_hz / 1e6) +
             text(", drift %.3f MHz/us", fit.drift_hz_per_s / 1e12) +
             text(", ripple %.3f MHz", fit.amplitude_hz / 1e6) + text(" at %.1f degrees", fit.phase_deg) +
             text(", residual %.3f MHz rms", fit.residual_hz / 1e6) + text(" over %.0f pairs of periods", double(fit.samples)));
    progress(text("supply gain took %.2f CPU minutes", child_cpu_minutes() - cpu));

    // Print the sign apart, because a row judges the gain's size in either direction
    double signed_gain = fit.signed_amplitude_hz() / 1e6 / supply_ripple;
    progress(text("signed supply gain %.1f MHz/V", signed_gain) +
             (signed_gain < 0 ? " (the ring slows as its supply rises)" : " (the ring speeds up as its supply rises)"));
    return std::fabs(signed_gain);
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
    auto bands = band_ranges(setting, low, high);
    for (std::size_t band = 0; band < bands.size(); ++band)
        progress("band " + std::to_string(band) + text(": %.1f MHz", bands[band].low) + text(" to %.1f MHz", bands[band].high));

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

    figure("supply_gain_mhz_per_v", supply_gain(setting));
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
