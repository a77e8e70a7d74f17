// Supply ripple bench on transistors

#include "benches.hpp"
#include "edge_pair.hpp"
#include "edges.hpp"
#include "loop.hpp"
#include "phase.hpp"
#include "spice.hpp"
#include "spur.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <future>
#include <string>
#include <utility>
#include <vector>

namespace weylock {

namespace {

constexpr double reference_period = 20e-9;
constexpr int divide_by = 16;
constexpr double target_hz = divide_by / reference_period;
// Six reference cycles hold one whole period of the 10 MHz ripple and the ring's lag behind it
constexpr int cycles = 6;
constexpr double ripple_amplitude = 20e-3;  // 40 mV peak to peak, the harder reading of a 20 mV ripple
constexpr double ripple_hz = 10e6;
constexpr double supply_resistance = 1.0;
// The ring settles within 25 ns of its enable, and the pair's difference removes what is left
constexpr double open_length = 55e-9;
constexpr double earliest_start = 30e-9;
constexpr double retune_share = 2e-3;

struct SupplyRun {
    std::vector<double> output;  // rising clk_out edges of the whole run
    bool counts = false;
    double supply_mean = 0;
    double supply_pp = 0;
};

// One run of the pair, with its cycle counts and the supply that the IP saw
SupplyRun supply_run(const std::string& name, const Setting& setting, Deck deck, double pfd_on, double stop) {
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

void ripple_bench(const std::string& corner) {
    Setting setting = setting_for("ripple", loop_cells(), corner);
    double cpu = child_cpu_minutes();
    progress("supply ripple bench at " + setting.corner.name);
    const std::vector<std::pair<std::string, double>> supply{{"rsupply", supply_resistance}};

    // Take the band and preset from the ring's own sweep
    BandCurve curve = fit_band(setting);
    double vctrl = preset_for(curve, target_hz);
    double gain = gain_at(curve, target_hz);
    progress("band " + std::to_string(curve.band) + text(": preset %.4f V", vctrl) + text(", gain %.0f MHz/V", gain / 1e6));
    progress(text("band sweep took %.2f CPU min", child_cpu_minutes() - cpu));

    // Time the whole deck behind its 1 Ohm supply, moving the preset once if needed
    double simulations = child_cpu_minutes();
    OpenLoop open = open_loop_run(setting, curve.band, vctrl, vctrl, open_length, "ripple_open", supply);
    progress(text("open-loop run of the whole deck at %.3f MHz", open.output_hz / 1e6));
    if (std::fabs(open.output_hz / target_hz - 1) > retune_share) {
        vctrl += (target_hz - open.output_hz) / gain;
        open = open_loop_run(setting, curve.band, vctrl, vctrl, open_length, "ripple_open2", supply);
        progress(text("preset moved to %.4f V,", vctrl) + text(" open loop at %.3f MHz", open.output_hz / 1e6));
    }

    // Place the reference edge on a feedback edge of the open-loop run
    auto start = closed_start(open, earliest_start, open_length, cycles);
    double driver_delay = start.driver_delay, first_edge = start.first_edge, pfd_on = start.pfd_on, stop = start.stop;

    // Run with and without ripple side by side. Both start at the PFD enable, so the
    // difference of their edges leaves out the drift of a start that is not exactly in lock.
    auto prepare = [&](const std::string& name, double amplitude) {
        Deck deck = whole_deck(setting, name, curve.band, vctrl, vctrl, first_edge - reference_period - driver_delay, pfd_on);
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
    auto rippled_future = std::async(std::launch::async, supply_run, "ripple_on", std::cref(setting), rippled_deck, pfd_on, stop);
    auto quiet_future = std::async(std::launch::async, supply_run, "ripple_off", std::cref(setting), quiet_deck, pfd_on, stop);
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
    const std::size_t edges = cycles * divide_by + 1;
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
    progress("dj_pp_ps from the whole transistor deck, 20 mV 10 MHz ripple on vdd behind 1 Ohm, against the same run without ripple");
    progress(text("bench took %.2f CPU min in all", child_cpu_minutes() - cpu));
}

}  // namespace weylock
