// Supply ripple bench on transistors

#include "benches.hpp"
#include "edge_pair.hpp"
#include "edges.hpp"
#include "loop.hpp"
#include "phase.hpp"
#include "raw.hpp"
#include "spice.hpp"
#include "spur.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <functional>
#include <future>
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace weylock {

namespace {

constexpr double reference_period = 20e-9;
constexpr int divide_by = 16;
constexpr double target_hz = divide_by / reference_period;
constexpr double ripple_amplitude = 20e-3;  // 40 mV peak to peak, the harder reading of a 20 mV ripple
constexpr double default_ripple_hz = 10e6;
constexpr double supply_resistance = 1.0;
// The edges are compared over one whole ripple period from its start and the ring's lag behind
// it. The largest displacement came 1 to 2.5 ns after the period's end in every corner at 10 MHz.
constexpr double ring_lag = 5e-9;
constexpr int fewest_cycles = 5;  // reference cycles counted, 100 ns from the first enabled edge
constexpr double stop_margin = 3e-9;
// Ring runs of the band search, at the loop's 20 ps maximum step like the whole deck, since the
// step moves the ring's period and the preset comes from these runs
constexpr double ring_length = 15e-9;
constexpr double ring_settled = 7e-9;
constexpr double ring_started = 3e-9;  // 2 ns after the enable, where a slow band is timed from
// The ring settles within 25 ns of its enable at 2 ns. The open-loop run times it from then, and
// both runs of the pair start from its state 1 ns ahead of the PFD enable.
constexpr double open_length = 40e-9;
constexpr double open_settled = 27e-9;
constexpr double earliest_start = 30e-9;
constexpr double state_lead = 1e-9;
constexpr double retune_share = 2e-3;

double grid_volts(double vdd, int point) { return vdd * (0.25 + 0.0625 * point); }

// Reference cycles that hold the compared edges, which run from the PFD enable, a quarter
// reference period before the first feedback edge, over one ripple period and the ring's lag
int cycles_for(double ripple_hz) {
    double needed = (1 / ripple_hz + ring_lag - 0.25 * reference_period - stop_margin) / reference_period;
    return std::max(fewest_cycles, int(std::ceil(needed)));
}

// Ring frequency for each band and control voltage, in one ngspice process of the osc deck
std::vector<double> ring_frequencies(const Setting& setting, const std::vector<std::pair<int, double>>& runs,
                                     const std::string& name) {
    Deck deck(setting, name);
    deck.body("benches/osc.sp");
    for (std::size_t i = 0; i < runs.size(); ++i) {
        const auto& [band, volts] = runs[i];
        for (int bit = 0; bit < 3; ++bit)
            deck.control("alterparam b" + std::to_string(bit) + "=" + std::to_string((band >> bit) & 1));
        deck.control("alterparam vctrl_v=" + number_text(volts));
        deck.control("reset");
        deck.control(run_for(ring_length));
        deck.control("wrdata " + name + "_" + std::to_string(i) + ".txt v(clk_out)");
    }
    deck.run();

    std::vector<double> hertz;
    for (std::size_t i = 0; i < runs.size(); ++i) {
        auto output = Waveforms::read(deck.path(name + "_" + std::to_string(i) + ".txt"))["v(clk_out)"];
        auto edges = crossings(output, 0.5 * setting.corner.vdd, Edge::rising);
        // Time a band below about 400 MHz from its start, since it is far from 800 MHz
        auto settled = window(edges, ring_settled, ring_length);
        hertz.push_back(frequency(settled.size() >= 3 ? settled : window(edges, ring_started, ring_length)));
        progress("band " + std::to_string(runs[i].first) + text(" at %.3f V", runs[i].second) +
                 text(" runs at %.1f MHz", hertz.back() / 1e6));
    }
    return hertz;
}

// Band nearest 800 MHz mid-window, found by walking from bands 2 and 3 until two neighbours
// hold 800 MHz between them. Bands that do not fall in order are all measured.
std::pair<int, double> nearest_band(const Setting& setting) {
    const double middle = 0.5 * setting.corner.vdd;
    std::map<int, double> found;
    int calls = 0;
    auto measure = [&](const std::vector<int>& bands) {
        std::vector<std::pair<int, double>> runs;
        for (int band : bands)
            runs.push_back({band, middle});
        auto hertz = ring_frequencies(setting, runs, "ripple_bands" + std::to_string(calls++));
        for (std::size_t i = 0; i < bands.size(); ++i)
            found[bands[i]] = hertz[i];
    };
    measure({2, 3});

    while (true) {
        int low = found.begin()->first, high = found.rbegin()->first;
        bool falling = found.at(low) > found.at(high);
        bool ordered = true;
        for (auto it = std::next(found.begin()); it != found.end(); ++it)
            ordered = ordered && (std::prev(it)->second > it->second) == falling && std::prev(it)->second != it->second;
        if (!ordered) {
            progress("the measured bands are out of order, so every band is measured");
            std::vector<int> rest;
            for (int band = 0; band < 8; ++band)
                if (!found.count(band))
                    rest.push_back(band);
            if (!rest.empty())
                measure(rest);
            break;
        }
        double fastest = std::max(found.at(low), found.at(high)), slowest = std::min(found.at(low), found.at(high));
        if (slowest <= target_hz && target_hz <= fastest)
            break;
        // Step towards 800 MHz
        bool faster = fastest < target_hz;
        int next = (faster == falling) ? low - 1 : high + 1;
        if (next < 0 || next > 7)
            break;
        measure({next});
    }

    int best = found.begin()->first;
    for (const auto& [band, hertz] : found)
        if (std::fabs(hertz - target_hz) < std::fabs(found.at(best) - target_hz))
            best = band;
    progress("band " + std::to_string(best) + text(" runs at %.1f MHz mid-window", found.at(best) / 1e6) +
             text(" after %.0f band runs", double(found.size())));
    return {best, found.at(best)};
}

// Points of the band's curve on the nine-point grid, one at a time outwards from the middle
// until 800 MHz lies between two neighbours, so that the preset never spans a skipped point
BandCurve band_curve(const Setting& setting, int band, double middle_hz) {
    const double vdd = setting.corner.vdd;
    std::map<int, double> points{{4, middle_hz}};
    int direction = middle_hz < target_hz ? 1 : -1;
    for (int point = 4 + direction; point >= 0 && point <= 8; point += direction) {
        double hertz = ring_frequencies(setting, {{band, grid_volts(vdd, point)}}, "ripple_curve" + std::to_string(point)).front();
        points[point] = hertz;
        if ((hertz - target_hz) * direction >= 0)
            break;
    }

    BandCurve curve;
    curve.band = band;
    for (const auto& [index, hertz] : points) {
        curve.volts.push_back(grid_volts(vdd, index));
        curve.hertz.push_back(hertz);
    }
    for (std::size_t i = 1; i < curve.hertz.size(); ++i)
        if (!(curve.hertz[i] > curve.hertz[i - 1]))
            throw MeasureError(text("band frequency does not rise with vctrl near %.3f V", curve.volts[i]));
    if (!(target_hz > curve.hertz.front() && target_hz < curve.hertz.back()))
        throw MeasureError(text("the chosen band does not hold 800 MHz: it spans %.1f MHz", curve.hertz.front() / 1e6) +
                           text(" to %.1f MHz", curve.hertz.back() / 1e6));
    return curve;
}

// First feedback edge at or after 30 ns in the open-loop run, or the next one after its end,
// predicted from the last one and the settled ring
double first_feedback(const OpenLoop& open) {
    auto seen = std::lower_bound(open.feedback.begin(), open.feedback.end(), earliest_start);
    if (seen != open.feedback.end())
        return *seen;
    if (open.feedback.empty() || !(open.output_hz > 0))
        throw MeasureError("the open-loop run gave no feedback edge to place the reference on");
    double next = open.feedback.back() + divide_by / open.output_hz;
    if (next < earliest_start)
        throw MeasureError(text("the open-loop run's last feedback edge at %.3f ns is too early", open.feedback.back() * 1e9));
    progress(text("feedback edge predicted %.3f ns", (next - open.feedback.back()) * 1e9) +
             text(" after the last one at %.3f ns", open.feedback.back() * 1e9));
    return next;
}

struct SupplyRun {
    std::vector<double> output;  // rising clk_out edges of the whole run
    bool counts = false;
    double supply_mean = 0;
    double supply_pp = 0;
};

// One run of the pair, with its cycle counts and the supply that the IP saw
SupplyRun supply_run(const std::string& name, const Setting& setting, Deck deck, double pfd_on, double stop, int cycles) {
    deck.run();
    auto table = Waveforms::read(deck.path(name + ".txt"));
    auto count = count_cycles(name, table, setting.corner.vdd, pfd_on, stop, cycles);
    SupplyRun result;
    result.output = count.output;
    result.counts = count.counts;

    // Average the IP's supply over each output cycle to leave out the buffer's own spikes
    auto edges = window(result.output, pfd_on, pfd_on + cycles * reference_period);
    if (edges.size() < 3)
        throw MeasureError("the run " + name + " has too few output edges to average its supply over");
    std::vector<double> means;
    for (std::size_t i = 0; i + 1 < edges.size(); ++i)
        means.push_back(average(table["v(vdd)"], edges[i], edges[i + 1]));
    result.supply_mean = average(table["v(vdd)"], edges.front(), edges.back());
    result.supply_pp = peak_to_peak(means);
    progress("run " + name + text(" sees vdd at %.4f V", result.supply_mean) +
             text(" with %.1f mV peak to peak over its output cycles", result.supply_pp * 1e3));
    return result;
}

}  // namespace

void ripple_bench(const std::string& corner, const BenchOptions& bench_options) {
    for (const auto& entry : bench_options)
        if (entry.first != "ripple-hz")
            throw MeasureError("ripple takes no option --" + entry.first);
    const double ripple_hz = bench_options.count("ripple-hz") ? number_or_throw("ripple-hz", bench_options.at("ripple-hz"))
                                                              : default_ripple_hz;
    if (!(ripple_hz > 0) || !std::isfinite(ripple_hz))
        throw MeasureError("--ripple-hz must be a positive frequency");
    const int cycles = cycles_for(ripple_hz);

    // A run at another frequency keeps its own folder
    std::string folder = ripple_hz == default_ripple_hz ? "ripple" : "ripple_" + number_text(ripple_hz / 1e6) + "MHz";
    Setting setting = setting_for(folder, loop_cells(), corner);
    double cpu = child_cpu_minutes();
    progress("supply ripple bench at " + setting.corner.name + text(", ripple at %g MHz", ripple_hz / 1e6) +
             text(" over %.0f reference cycles", double(cycles)));

    // Find the band and preset from short runs of the ring
    auto [band, middle_hz] = nearest_band(setting);
    BandCurve curve = band_curve(setting, band, middle_hz);
    double vctrl = preset_for(curve, target_hz);
    double gain = gain_at(curve, target_hz);
    progress("band " + std::to_string(curve.band) + text(": preset %.4f V", vctrl) + text(", gain %.0f MHz/V", gain / 1e6));
    progress(text("band search took %.2f CPU min", child_cpu_minutes() - cpu));

    // Time the whole deck behind its 1 Ohm supply, moving the preset once if needed
    double simulations = child_cpu_minutes();
    std::string open_name = "ripple_open";
    OpenOptions options;
    options.params = {{"rsupply", supply_resistance}};
    options.settled = open_settled;
    options.keep_state = true;
    OpenLoop open = open_loop_run(setting, curve.band, vctrl, vctrl, open_length, open_name, options);
    progress(text("open-loop run of the whole deck at %.3f MHz", open.output_hz / 1e6));
    if (std::fabs(open.output_hz / target_hz - 1) > retune_share) {
        vctrl += (target_hz - open.output_hz) / gain;
        std::filesystem::remove(setting.folder + "/" + open_name + ".raw");
        open_name = "ripple_open2";
        open = open_loop_run(setting, curve.band, vctrl, vctrl, open_length, open_name, options);
        progress(text("preset moved to %.4f V,", vctrl) + text(" open loop at %.3f MHz", open.output_hz / 1e6));
    }
    progress(text("open-loop run took %.2f CPU min", child_cpu_minutes() - simulations));

    // Place the reference edge on a feedback edge, and start both runs from one open-loop state
    double first_edge = first_feedback(open);
    double driver_delay = open.reference.front() - 10e-9;
    double enable = first_edge - 0.25 * reference_period;
    NodeState state = open_state(setting.folder + "/" + open_name + ".raw", enable - state_lead);
    double pfd_on = enable - state.time;
    double stop = first_edge + cycles * reference_period + stop_margin - state.time;
    double ref_delay = first_edge - state.time - driver_delay;
    progress(text("reference driver delay %.1f ps", driver_delay * 1e12) + text(", feedback edge at %.3f ns", first_edge * 1e9));

    // Run with and without ripple side by side. Both are identical until the PFD enable, so the
    // difference of their edges leaves out the drift of a start that is not exactly in lock.
    auto prepare = [&](const std::string& name, double amplitude) {
        Deck deck = state_deck(setting, name, curve.band, state, ref_delay, pfd_on);
        deck.param("rsupply", supply_resistance);
        deck.param("ripple", amplitude);
        deck.param("ripple_hz", ripple_hz);
        deck.param("ripple_on", pfd_on);
        deck.line(".save v(vdd)");
        deck.control(run_for(stop));
        deck.control("wrdata " + name + ".txt v(ref) v(fdiv) v(clk_out) v(vdd)");
        return deck;
    };
    Deck rippled_deck = prepare("ripple_on", ripple_amplitude);
    Deck quiet_deck = prepare("ripple_off", 0);
    auto rippled_future =
        std::async(std::launch::async, supply_run, "ripple_on", std::cref(setting), rippled_deck, pfd_on, stop, cycles);
    auto quiet_future =
        std::async(std::launch::async, supply_run, "ripple_off", std::cref(setting), quiet_deck, pfd_on, stop, cycles);
    SupplyRun quiet = quiet_future.get();
    SupplyRun rippled = rippled_future.get();
    progress(text("whole-deck runs took %.2f CPU min", child_cpu_minutes() - simulations));
    if (!rippled.counts || !quiet.counts)
        throw MeasureError("a run of the pair slipped or miscounted, so its edges cannot be matched");
    // Check that the runs agree before the ripple starts
    std::size_t before = std::lower_bound(quiet.output.begin(), quiet.output.end(), pfd_on) - quiet.output.begin();
    double agreement = 0;
    for (std::size_t k = 0; k < std::min(before, rippled.output.size()); ++k)
        agreement = std::max(agreement, std::fabs(rippled.output[k] - quiet.output[k]));
    progress(text("the runs agree within %.3f fs before the PFD is enabled", agreement * 1e15));

    // Match edge k of the ripple run with edge k of the quiet run
    const std::size_t edges = std::size_t(std::round((1 / ripple_hz + ring_lag) * target_hz)) + 1;
    auto difference = matched_difference(rippled.output, quiet.output, pfd_on, edges);
    auto worst = std::minmax_element(difference.begin(), difference.end());
    progress(text("edge difference of the pair runs from %.2f ps", *worst.first * 1e12) +
             text(" to %.2f ps", *worst.second * 1e12) + text(" over %.0f output cycles", double(edges - 1)));

    // Report each run's own TIE against a straight 800 MHz grid
    for (const auto& [name, run] : {std::pair<std::string, const SupplyRun*>{"ripple_on", &rippled},
                                   std::pair<std::string, const SupplyRun*>{"ripple_off", &quiet}}) {
        auto own = std::lower_bound(run->output.begin(), run->output.end(), pfd_on);
        std::vector<double> span(own, own + edges);
        progress("run " + name + text(" TIE with its linear trend removed %.2f ps peak to peak", peak_to_peak(time_interval_error(span)) * 1e12) +
                 text(", mean period %.4f ps", mean_period(span) * 1e12));
    }

    figure("dj_pp_ps", peak_to_peak(difference) * 1e12);
    progress(text("dj_pp_ps from the whole transistor deck, 20 mV %g MHz ripple on vdd behind 1 Ohm,", ripple_hz / 1e6) +
             " against the same run without ripple");
    progress(text("bench took %.2f CPU min in all", child_cpu_minutes() - cpu));
}

}  // namespace weylock
