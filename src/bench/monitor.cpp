// Monitor bench: calibration by ring period, then the edge distribution of a known displacement set

#include "benches.hpp"
#include "edges.hpp"
#include "monitor.hpp"
#include "spice.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <vector>

namespace weylock {

namespace {

const std::vector<std::string> monitor_cells{"mon_dac",  "mon_cell", "mon_bias", "mon_mux",   "mon_latch",
                                             "mon_ctrl", "mon_s2d",  "mon_d2s",  "prescaler", "bias"};

constexpr double period = 20e-9;
constexpr double first_edge = 10e-9;         // reference source edges at first_edge + k period
constexpr double sigma_true = 10e-12;
constexpr int sweep_codes = 16;
constexpr double sweep_span = 50e-12;        // the sweep covers +-25 ps or more
constexpr int highest_code = 127;

// Displacements in seconds, from the committed set
std::vector<double> displacement_set(const Setting& setting) {
    std::string path = setting.root + "/tests/cases/monitor_displacements.txt";
    std::ifstream file(path);
    if (!file)
        throw MeasureError("cannot read " + path);
    std::vector<double> values;
    int count = 0;
    for (std::string line; std::getline(file, line);) {
        ++count;
        line.erase(line.find_last_not_of(" \t\r") + 1);
        if (line.empty() || line[0] == '#')
            continue;
        values.push_back(parse_number(line, path + ":" + std::to_string(count)) * 1e-12);
    }
    if (values.size() != 32)
        throw MeasureError(path + " must hold 32 displacements, not " + std::to_string(values.size()));
    double mean = 0, variance = 0;
    for (double value : values)
        mean += value / values.size();
    for (double value : values)
        variance += (value - mean) * (value - mean) / values.size();
    if (std::fabs(mean) > 1e-15 || std::fabs(std::sqrt(variance) - sigma_true) > 1e-15)
        throw MeasureError(path + " is not a set of mean 0 and sigma 10 ps");
    return values;
}

// Deck with the monitor's level above its leaves
Deck monitor_deck(const Setting& setting, const std::string& name) {
    Deck deck(setting, name);
    deck.include("circuits/monitor.spice");
    deck.body("benches/monitor.sp");
    return deck;
}

// Code bits as levels that follow the parameter code
void static_code(Deck& deck) {
    for (int bit = 0; bit < 7; ++bit) {
        int weight = 1 << bit;
        deck.line("vd" + std::to_string(bit) + " sd" + std::to_string(bit) + " 0 {vdd*(floor(code/" +
                  std::to_string(weight) + ")-2*floor(code/" + std::to_string(2 * weight) + "))}");
    }
}

// Divider output source: rises with the reference source at each listed offset
std::string divider_source(const std::vector<double>& offsets, double vdd) {
    std::ostringstream pwl;
    pwl.precision(15);
    pwl << "vfdivs fdivs 0 pwl(0 0";
    for (std::size_t k = 0; k < offsets.size(); ++k) {
        double edge = first_edge - 50e-12 + k * period + offsets[k];
        pwl << " " << edge << " 0 " << edge + 100e-12 << " " << vdd;
        pwl << " " << edge + 5e-9 << " " << vdd << " " << edge + 5e-9 + 100e-12 << " 0";
    }
    pwl << ")";
    return pwl.str();
}

// Binary search for the code at which the sampled bit changes, as the logic's coarse search does
int coarse_search(const Setting& setting, double mean, const std::string& name) {
    const double vdd = setting.corner.vdd;
    Deck deck = monitor_deck(setting, name);
    static_code(deck);
    deck.line(divider_source(std::vector<double>(4, mean), vdd));
    deck.line(".save v(q)");
    std::string sample = std::to_string((first_edge + 3 * period - 1e-9) * 1e9) + "n";
    // Control variables made by set outlive each analysis's plot, where vectors do not
    auto run_at = [&](const std::string& code, const std::string& into) {
        deck.control("alterparam code=" + code);
        deck.control("reset");
        deck.control("tran 5p " + std::to_string((first_edge + 3 * period) * 1e9) + "n 0 200p");
        deck.control("meas tran " + into + " find v(q) at=" + sample);
        deck.control("set " + into + " = \"$&" + into + "\"");
    };
    const std::string half = std::to_string(0.5 * vdd);
    run_at("0", "q_first");
    run_at(std::to_string(highest_code), "q_last");
    deck.control("set low = 0");
    deck.control("set high = " + std::to_string(highest_code));
    deck.control("while $high - $low > 1");
    deck.control("let middle = floor(($low + $high) / 2)");
    deck.control("set middle = \"$&middle\"");
    run_at("$middle", "q_middle");
    deck.control("if ($q_middle > " + half + ") eq ($q_first > " + half + ")");
    deck.control("set low = \"$middle\"");
    deck.control("else");
    deck.control("set high = \"$middle\"");
    deck.control("end");
    deck.control("end");
    deck.control("echo \"search_first = $q_first\"");
    deck.control("echo \"search_last = $q_last\"");
    deck.control("echo \"search_high = $high\"");
    auto values = measured(deck.run());

    bool first = measured(values, "search_first") > 0.5 * vdd;
    bool last = measured(values, "search_last") > 0.5 * vdd;
    if (first == last)
        throw MeasureError(text("the code range does not reach the edge at a mean of %+.0f ps", mean * 1e12));
    return int(std::lround(measured(values, "search_high")));
}

struct Calibration {
    std::vector<int> codes;
    std::vector<double> ring_periods;
};

// Ring period at each code, taken from the prescaler output as the logic counts it
Calibration calibrate(const Setting& setting, const std::vector<int>& codes, const std::string& name,
                      double ring_period) {
    const double vdd = setting.corner.vdd;
    Deck deck = monitor_deck(setting, name);
    static_code(deck);
    deck.line("vfdivs fdivs 0 0");
    deck.param("cal", 1);
    deck.line(".save v(xmon.ring) v(mon_clk)");

    // Start-up, then two prescaler periods, with 50 time steps a ring period
    const double start = 10e-9;
    const double ring_run = start + 2.2 * 16 * ring_period;
    for (std::size_t i = 0; i < codes.size(); ++i) {
        deck.control("alterparam code=" + std::to_string(codes[i]));
        deck.control("reset");
        deck.control("tran 5p " + std::to_string(ring_run * 1e9) + "n 0 " + std::to_string(ring_period / 50 * 1e12) + "p");
        deck.control("wrdata " + name + "_" + std::to_string(i) + ".txt v(xmon.ring) v(mon_clk)");
    }
    deck.run();

    Calibration result{codes, {}};
    for (std::size_t i = 0; i < codes.size(); ++i) {
        auto table = Waveforms::read(deck.path(name + "_" + std::to_string(i) + ".txt"));
        double from = start;
        auto clock = window(crossings(table["v(mon_clk)"], 0.5 * vdd, Edge::rising), from, ring_run);
        auto ring = window(crossings(table["v(xmon.ring)"], 0.5 * vdd, Edge::rising), from, ring_run);
        double divided = mean_period(clock) / 16.0;
        double direct = mean_period(ring);
        if (std::fabs(divided / direct - 1) > 0.01)
            throw MeasureError("at code " + std::to_string(codes[i]) + " the prescaler output is " +
                               text("%.2f ring periods, not 16", 16.0 * divided / direct));
        result.ring_periods.push_back(divided);
    }
    return result;
}

struct Recovered {
    double sigma;
    double step;
};

Recovered measure_at(const Setting& setting, const std::vector<double>& displacements, double mean, int index) {
    const double vdd = setting.corner.vdd;
    std::string tag = "monitor" + std::to_string(index);
    progress(text("mean displacement %+.0f ps", mean * 1e12));

    // Find the edge, then space 16 codes to cover the distribution
    int centre = coarse_search(setting, mean, tag + "_coarse");
    progress("  coarse search ends at code " + std::to_string(centre));
    int low = std::max(0, centre - 8), high = std::min(highest_code, centre + 8);
    auto trial = calibrate(setting, {low, high}, tag + "_trial", 4e-9);
    double step = std::fabs(trial.ring_periods[1] - trial.ring_periods[0]) / 2 / (high - low);
    if (!(step > 0))
        throw MeasureError("the ring period does not move with code");
    int stride = std::max(1, int(std::ceil(sweep_span / ((sweep_codes - 1) * step))));
    std::vector<int> codes;
    for (int i = 0; i < sweep_codes; ++i)
        codes.push_back(centre + (i - sweep_codes / 2) * stride);
    if (codes.front() < 0 || codes.back() > highest_code)
        throw MeasureError("the sweep around code " + std::to_string(centre) + " leaves the code range");
    progress("  sweep from code " + std::to_string(codes.front()) + " by " + std::to_string(stride));

    // Calibrate every code of the sweep
    double longest = *std::max_element(trial.ring_periods.begin(), trial.ring_periods.end());
    auto calibration = calibrate(setting, codes, tag + "_cal", longest + 16.0 * stride * step);
    DelayFit fit(calibration.codes, calibration.ring_periods);

    // Sample the displaced edges, one settling cycle and 32 counted cycles a code
    const int block = int(displacements.size()) + 1;
    std::vector<double> offsets;
    Deck deck = monitor_deck(setting, tag + "_sample");
    for (int bit = 0; bit < 7; ++bit) {
        std::ostringstream pwl;
        pwl.precision(15);
        pwl << "vd" << bit << " sd" << bit << " 0 pwl(0 " << vdd * ((codes[0] >> bit) & 1);
        for (int i = 1; i < sweep_codes; ++i) {
            double change = first_edge + (i * block) * period - 0.5 * period;
            pwl << " " << change << " " << vdd * ((codes[i - 1] >> bit) & 1) << " " << change + 100e-12 << " "
                << vdd * ((codes[i] >> bit) & 1);
        }
        pwl << ")";
        deck.line(pwl.str());
    }
    for (int i = 0; i < sweep_codes; ++i)
        for (int k = 0; k < block; ++k)
            offsets.push_back(mean + (k == 0 ? 0.0 : displacements[k - 1]));
    deck.line(divider_source(offsets, vdd));
    deck.line(".save v(q)");
    double stop = first_edge + (sweep_codes * block + 1) * period;
    deck.control("tran 5p " + std::to_string(stop * 1e9) + "n 0 200p");
    deck.control("wrdata " + tag + "_sample.txt v(q)");
    deck.run();
    auto table = Waveforms::read(deck.path(tag + "_sample.txt"));
    const auto& q = table["v(q)"];

    // Read each sample before the next reference edge, as the logic does
    auto level_at = [&](double time) { return average(q, time - 50e-12, time); };
    std::vector<CdfPoint> cdf;
    for (int i = 0; i < sweep_codes; ++i) {
        int ones = 0;
        for (int k = 1; k < block; ++k) {
            double read = first_edge + (i * block + k + 1) * period - 1e-9;
            ones += level_at(read) > 0.5 * vdd;
        }
        cdf.push_back({fit.delay(codes[i]), double(ones) / (block - 1)});
    }
    auto distribution = differentiate(cdf);
    progress(text("  recovered sigma %.2f ps", distribution.sigma * 1e12) +
             text(", step %.2f ps a code", std::fabs(fit.step(centre)) * 1e12));
    return {distribution.sigma, std::fabs(fit.step(centre))};
}

}  // namespace

void monitor_bench(const std::string& corner, const std::vector<double>& means) {
    Setting setting = setting_for("monitor", monitor_cells, corner);
    progress("monitor bench at " + setting.corner.name);
    auto displacements = displacement_set(setting);

    std::vector<double> errors;
    int index = 0;
    for (double mean : means) {
        auto recovered = measure_at(setting, displacements, mean, index++);
        errors.push_back(100.0 * (recovered.sigma - sigma_true) / sigma_true);
        figure("step_ps", recovered.step * 1e12);
    }
    figure("sigma_error_pct", worst_magnitude(errors));
}

void monitor_bench(const std::string& corner) { monitor_bench(corner, {0.0}); }

void monitor_offsets_bench(const std::string& corner) { monitor_bench(corner, {-150e-12, 0.0, 150e-12}); }

}  // namespace weylock
