// Start-up bench

#include "benches.hpp"
#include "edges.hpp"
#include "settling.hpp"
#include "spice.hpp"
#include "start.hpp"

#include <cmath>
#include <string>
#include <vector>

namespace weylock {

namespace {

const std::vector<std::string> start_cells{"bias", "vco_vi", "vco"};

constexpr double ramp = 1e-6;  // reset is released as the supply ramp ends
constexpr double reference_period = 20e-9;
constexpr int divide_ratio = 16;
constexpr double edge = 100e-12;
constexpr double ring_from = 5e-9;  // first ring edge counted in a short run

double preset_share(Preset preset) {
    switch (preset) {
    case Preset::low:
        return 0.25;
    case Preset::middle:
        return 0.5;
    default:
        return 0.75;
    }
}

double at_cycle(int cycle) { return ramp + cycle * reference_period; }

// A logic level through 1 kOhm as a list of (time, level) steps with real edges
std::string stepped_source(const std::string& name, const std::string& node,
                           const std::vector<std::pair<double, double>>& steps) {
    std::string line = name + " " + node + " 0 pwl(0 0";
    double level = 0;
    for (const auto& step : steps) {
        line += " " + number_text(step.first) + " " + number_text(level);
        line += " " + number_text(step.first + edge) + " " + number_text(step.second);
        level = step.second;
    }
    return line + ")";
}

}  // namespace

// The filtered lines and the reference filter settle over microseconds while a ring period is
// about a nanosecond, so the ring's frequency at any moment is set by those slow nodes and by
// vctrl and the band alone. One long run from the supply ramp, with the ring stopped, gives the
// slow nodes at the middle of each count. The stopped ring keeps its gate load on the lines, and
// its gate capacitance differs from a running ring's by a few percent of the line's, which moves
// the lines' time constant by about as much and their level not at all. Each count then gets two
// short ring runs at its band and preset, one started with the slow nodes at their levels from the
// long run and one with them at their DC levels. Everything else starts from the operating point
// in both, so their difference is the frequency error that the slow nodes carry into the count.
// Both runs keep hold high as in the search. The ring's start kicks the lines by a few mV, which
// a 4 Mohm filter would hold for the whole run, so the two runs must treat that kick alike.
void start_bench(const std::string& corner) {
    Setting setting = setting_for("start", start_cells, corner);
    const double vdd = setting.corner.vdd;
    progress("start bench at " + setting.corner.name + text(", %.2f V", vdd) + text(", %.0f C", setting.corner.temp));
    double cpu = child_cpu_minutes();

    // Place the counts as the logic does
    std::vector<Count> schedule;
    BandSearch placing;
    while (!placing.done()) {
        schedule.push_back(placing.next());
        placing.record(0);
    }
    const int enable_cycle = BandSearch::bias_cycles;
    const int release_cycle = placing.release_cycle();
    auto middle_of = [](const Count& count) { return at_cycle(count.first_cycle) + 0.5 * count.cycles * reference_period; };

    // Step vctrl through the presets behind R1
    std::vector<std::pair<double, double>> presets{{at_cycle(enable_cycle), 0.5 * vdd}};
    for (const auto& count : schedule)
        if (std::fabs(presets.back().second - preset_share(count.preset) * vdd) > 1e-6)
            presets.push_back({at_cycle(count.first_cycle - BandSearch::preset_settle), preset_share(count.preset) * vdd});

    // Ramp the supply and follow the logic's enable and hold
    const double stop = at_cycle(release_cycle) + 0.3e-6;
    Deck ramp_deck(setting, "start_ramp");
    ramp_deck.body("benches/start.sp");
    ramp_deck.line(stepped_source("ven", "sen", {{at_cycle(enable_cycle), vdd}}));
    ramp_deck.line(stepped_source("vhold", "shold", {{at_cycle(enable_cycle), vdd}, {at_cycle(release_cycle), 0}}));
    ramp_deck.line(stepped_source("vctrl_src", "vsrc", presets));
    ramp_deck.control("op");
    ramp_deck.control("let settled_n = v(vbnf)");
    ramp_deck.control("let settled_p = v(vbpf)");
    ramp_deck.control("let settled_o = v(xvco_vi.vbo)");
    ramp_deck.control("let settled_ivco = i(vivco)");
    ramp_deck.control("print settled_n settled_p settled_o settled_ivco");
    ramp_deck.control("tran 2n " + number_text(stop) + " 0 10n");
    ramp_deck.control("wrdata start_ramp.txt v(vbnf) v(vbpf) v(xvco_vi.vbo) i(vivco)");
    auto values = measured(ramp_deck.run());
    const double settled_n = measured(values, "settled_n");
    const double settled_p = measured(values, "settled_p");
    const double settled_o = measured(values, "settled_o");
    const double settled_ivco = measured(values, "settled_ivco");
    auto ramped = Waveforms::read(ramp_deck.path("start_ramp.txt"));
    const auto& line_n = ramped["v(vbnf)"];
    const auto& line_p = ramped["v(vbpf)"];
    const auto& line_o = ramped["v(xvco_vi.vbo)"];
    progress(text("settled lines: vbnf %.4f V", settled_n) + text(", vbpf %.4f V", settled_p) +
             text(", vbo %.4f V", settled_o) + text(", ivco %.2f uA", settled_ivco * 1e6));
    progress(text("long run with the ring stopped took %.2f CPU minutes", child_cpu_minutes() - cpu));

    // Refuse a bias that is off at the first count or a line that is off at the last
    double first = middle_of(schedule.front());
    double last = middle_of(schedule.back());
    progress(text("ivco %.3g%% from settled at the first count",
                  100 * start_error(ramped["i(vivco)"], first, settled_ivco)));
    for (double time : {first, last})
        progress(text("lines at %.2f us:", time * 1e6) + text(" vbnf %.4f V,", value_at(line_n, time)) +
                 text(" vbpf %.4f V,", value_at(line_p, time)) + text(" vbo %.4f V", value_at(line_o, time)));
    double share_n = line_share(value_at(line_n, last), 0, settled_n);
    double share_p = line_share(value_at(line_p, last), vdd, settled_p);
    double share_o = line_share(value_at(line_o, last), 0, settled_o);
    progress(text("lines at the last count: vbnf %.4f", share_n) + text(", vbpf %.4f", share_p) +
             text(", vbo %.4f of settled", share_o));

    // Report the lines' step as the bypasses open
    double before = at_cycle(release_cycle) - 10e-9;
    double after = at_cycle(release_cycle) + 0.2e-6;
    progress(text("line steps at release: vbnf %+.3f mV", 1e3 * (value_at(line_n, after) - value_at(line_n, before))) +
             text(", vbpf %+.3f mV", 1e3 * (value_at(line_p, after) - value_at(line_p, before))) +
             text(", vbo %+.3f mV", 1e3 * (value_at(line_o, after) - value_at(line_o, before))));

    // Run the ring at each count, settled and as the count finds it
    BandSearch search;
    std::vector<double> at_count, settled;
    for (int index = 0; !search.done(); ++index) {
        Count count = search.next();
        double middle = middle_of(count);
        std::string name = "start_count" + std::to_string(index);
        Deck deck(setting, name);
        deck.body("benches/start_ring.sp");
        deck.control("alterparam b0=" + std::to_string(count.band & 1));
        deck.control("alterparam b1=" + std::to_string((count.band >> 1) & 1));
        deck.control("alterparam b2=" + std::to_string((count.band >> 2) & 1));
        deck.control("alterparam vctrl_v=" + number_text(preset_share(count.preset) * vdd));
        const double levels[2][3] = {{settled_n, settled_p, settled_o},
                                     {value_at(line_n, middle), value_at(line_p, middle), value_at(line_o, middle)}};
        for (int run = 0; run < 2; ++run) {
            deck.control("alterparam line_n=" + number_text(levels[run][0]));
            deck.control("alterparam line_p=" + number_text(levels[run][1]));
            deck.control("alterparam line_o=" + number_text(levels[run][2]));
            deck.control("reset");
            deck.control("run");
            deck.control("wrdata " + name + "_" + std::to_string(run) + ".txt v(out)");
        }
        deck.run();

        double found[2];
        for (int run = 0; run < 2; ++run) {
            auto table = Waveforms::read(deck.path(name + "_" + std::to_string(run) + ".txt"));
            const auto& out = table["v(out)"];
            auto edges = window(crossings(out, 0.5 * vdd, Edge::rising), ring_from, out.time.back());
            if (edges.size() < 2)
                throw MeasureError("the ring stops at count " + std::to_string(index) + " (band " +
                                   std::to_string(count.band) + (run ? ", lines as at the count)" : ", settled lines)"));
            found[run] = frequency(edges);
        }
        settled.push_back(found[0]);
        at_count.push_back(found[1]);
        int edges = window_edges(found[1], count.cycles, reference_period, divide_ratio);
        search.record(edges);
        progress("count " + std::to_string(index) + " at " + text("%.2f us", middle * 1e6) + ", band " +
                 std::to_string(count.band) + text(", vctrl %.3f V", preset_share(count.preset) * vdd) +
                 text(": %.2f MHz", found[1] / 1e6) + text(" against %.2f MHz settled", found[0] / 1e6) +
                 text(", vbnf %.4f V", levels[1][0]) + ", " + std::to_string(edges) + " of " + std::to_string(count.cycles));
    }
    progress("band " + std::to_string(search.chosen()) + " chosen, hold released at " +
             text("%.2f us", at_cycle(search.release_cycle()) * 1e6));
    progress(text("start bench took %.2f CPU minutes", child_cpu_minutes() - cpu));
    figure("start_drift_pct", largest_drift_pct(at_count, settled));
}

}  // namespace weylock
