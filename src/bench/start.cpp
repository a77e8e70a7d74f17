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
constexpr double plate_start = 1e-9;  // the ring starts as a plate run's band change
constexpr double plate_window = 10e-9;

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

// Long run, counts and search of the start bench, kept for the plate runs and the full run
struct Search {
    std::vector<Count> counts;
    std::vector<double> settled;
    std::vector<double> at_count;
    std::vector<std::pair<double, double>> presets;
    int enable_cycle = 0;
    int release_cycle = 0;
    double settled_n = 0, settled_p = 0, settled_o = 0;
};

double window_frequency(const Trace& out, double vdd, double from, double to, const std::string& what) {
    auto edges = window(crossings(out, 0.5 * vdd, Edge::rising), from, to);
    if (edges.size() < 2)
        throw MeasureError("the ring stops " + what);
    return frequency(edges);
}

// Mean of each listed plate over [from, to]
std::string plate_levels(const Waveforms& table, const std::vector<std::string>& plates, double from, double to) {
    std::string line;
    for (const auto& plate : plates)
        line += " " + plate + text(" %.3f", average(table["v(xvco." + plate + ")"], from, to));
    return line;
}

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
Search search_counts(const Setting& setting) {
    const double vdd = setting.corner.vdd;
    double cpu = child_cpu_minutes();
    Search result;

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
            found[run] = window_frequency(out, vdd, ring_from, out.time.back(),
                                          "at count " + std::to_string(index) + " (band " + std::to_string(count.band) +
                                              (run ? ", lines as at the count)" : ", settled lines)"));
        }
        result.counts.push_back(count);
        result.settled.push_back(found[0]);
        result.at_count.push_back(found[1]);
        int edges = window_edges(found[1], count.cycles, reference_period, divide_ratio);
        search.record(edges);
        progress("count " + std::to_string(index) + " at " + text("%.2f us", middle * 1e6) + ", band " +
                 std::to_string(count.band) + text(", vctrl %.3f V", preset_share(count.preset) * vdd) +
                 text(": %.2f MHz", found[1] / 1e6) + text(" against %.2f MHz settled", found[0] / 1e6) +
                 text(", vbnf %.4f V", levels[1][0]) + ", " + std::to_string(edges) + " of " + std::to_string(count.cycles));
    }
    progress("band " + std::to_string(search.chosen()) + " chosen, hold released at " +
             text("%.2f us", at_cycle(search.release_cycle()) * 1e6));

    result.presets = presets;
    result.enable_cycle = enable_cycle;
    result.release_cycle = release_cycle;
    result.settled_n = settled_n;
    result.settled_p = settled_p;
    result.settled_o = settled_o;
    return result;
}

// Set a ring run to a count's band and preset with the lines at their DC levels
void settled_ring(Deck& deck, const Count& count, const Search& search, double vdd) {
    deck.control("alterparam b0=" + std::to_string(count.band & 1));
    deck.control("alterparam b1=" + std::to_string((count.band >> 1) & 1));
    deck.control("alterparam b2=" + std::to_string((count.band >> 2) & 1));
    deck.control("alterparam vctrl_v=" + number_text(preset_share(count.preset) * vdd));
    deck.control("alterparam line_n=" + number_text(search.settled_n));
    deck.control("alterparam line_p=" + number_text(search.settled_p));
    deck.control("alterparam line_o=" + number_text(search.settled_o));
}

// A band change leaves the plates of the bits that fell at 0 V, and a plate that has drifted may
// sit anywhere between the rails, so the plate runs start every off plate at 0 V and at vdd. Each
// run lasts the logic's wait of 120 ns and then 10 ns of the count window, which gives 3 to 12 ring
// periods for the frequency. Three such runs cost about as much as all the counts' short runs
// together, so they go to the one count after a band change with the most bank capacitance off,
// where a plate's state weighs most. The lines' kick from the ring's start still relaxes during
// those 120 ns and moved the ring by 0.4% on the schematic at ss_cold, so the settled frequency
// comes from a third run over the same window with the plates where the operating point leaves
// them, and the count's own settled run (5 to 15 ns) is not used.
double plate_drift_pct(const Setting& setting, const Search& search) {
    const double vdd = setting.corner.vdd;
    const std::size_t index = plate_count(search.counts);
    const Count& count = search.counts[index];
    const auto plates = off_plates(count.band);
    const double from = plate_start + BandSearch::band_settle * reference_period;
    const double to = from + plate_window;

    // Start the plates at the operating point, at 0 V and at vdd
    std::string saved = "v(out)";
    std::string held = ".ic";
    for (const auto& plate : plates) {
        saved += " v(xvco." + plate + ")";
        held += " v(xvco." + plate + ")={plate_v}";
    }
    const std::vector<std::string> runs{"the operating point", "0 V", "vdd"};
    std::vector<double> found;
    for (std::size_t run = 0; run < runs.size(); ++run) {
        std::string name = "start_plates" + std::to_string(run);
        Deck deck(setting, name);
        deck.body("benches/start_ring.sp");
        deck.line(".save " + saved);
        if (run > 0) {
            deck.param("plate_v", run == 1 ? 0 : vdd);
            deck.line(held);
        }
        settled_ring(deck, count, search, vdd);
        deck.control("reset");
        deck.control("tran 5p " + number_text(to + 0.2e-9) + " 0 30p");
        deck.control("wrdata " + name + ".txt " + saved);
        deck.run();

        auto table = Waveforms::read(deck.path(name + ".txt"));
        found.push_back(window_frequency(table["v(out)"], vdd, from, to, "in the plate run from " + runs[run]));
        progress("plates from " + runs[run] + ", count " + std::to_string(index) + ", band " + std::to_string(count.band) +
                 text(", vctrl %.3f V", preset_share(count.preset) * vdd) + text(": %.3f MHz", found.back() / 1e6) +
                 text(" from %.0f ns, plates", from * 1e9) + plate_levels(table, plates, from, to) + " V");
    }
    return largest_drift_pct({found[1], found[2]}, {found[0], found[0]});
}

// Band bit as the logic drives it, from the first count's band at reset release to each
// count's band from the end of the count before it
std::string band_source(int bit, const std::vector<Count>& counts, double vdd) {
    std::vector<std::pair<double, double>> steps{{at_cycle(1), ((counts.front().band >> bit) & 1) * vdd}};
    for (std::size_t i = 1; i < counts.size(); ++i)
        if (((counts[i].band ^ counts[i - 1].band) >> bit) & 1)
            steps.push_back({at_cycle(counts[i - 1].first_cycle + counts[i - 1].cycles), ((counts[i].band >> bit) & 1) * vdd});
    const std::string index = std::to_string(bit);
    return stepped_source("vband" + index, "sb" + index, steps);
}

}  // namespace

void start_bench(const std::string& corner) {
    Setting setting = setting_for("start", start_cells, corner);
    progress("start bench at " + setting.corner.name + text(", %.2f V", setting.corner.vdd) +
             text(", %.0f C", setting.corner.temp));
    double cpu = child_cpu_minutes();

    Search search = search_counts(setting);
    progress(text("counts took %.2f CPU minutes", child_cpu_minutes() - cpu));
    double plates = plate_drift_pct(setting, search);
    progress(text("start bench took %.2f CPU minutes", child_cpu_minutes() - cpu));
    figure("start_drift_pct", largest_drift_pct(search.at_count, search.settled));
    figure("plate_drift_pct", plates);
}

// The start bench's counts give the bands. One run then carries bias, vco_vi and the running
// ring from the supply ramp through the whole search, with the band bits stepped as those
// counts chose them, and its own counts must choose them again. The short runs' settled
// frequencies carry the lines' kick from the ring's start, which relaxes over about 300 ns at
// ss_cold, so each count's settled frequency is taken again from 300 to 400 ns of a ring run
// with the lines at their DC levels.
void start_full_bench(const std::string& corner) {
    Setting setting = setting_for("start-full", start_cells, corner);
    const double vdd = setting.corner.vdd;
    progress("full start-up run at " + setting.corner.name + text(", %.2f V", vdd) + text(", %.0f C", setting.corner.temp));
    double cpu = child_cpu_minutes();
    Search search = search_counts(setting);
    progress(text("counts took %.2f CPU minutes", child_cpu_minutes() - cpu));

    // Settle the ring at each count's band and preset
    std::vector<double> settled;
    for (std::size_t index = 0; index < search.counts.size(); ++index) {
        const Count& count = search.counts[index];
        std::string name = "start_settled" + std::to_string(index);
        Deck deck(setting, name);
        deck.body("benches/start_ring.sp");
        settled_ring(deck, count, search, vdd);
        deck.control("reset");
        deck.control("tran 5p 400.2n 0 30p");
        deck.control("wrdata " + name + ".txt v(out)");
        deck.run();
        auto table = Waveforms::read(deck.path(name + ".txt"));
        settled.push_back(window_frequency(table["v(out)"], vdd, 300e-9, 400e-9, "in the settled run of count " + std::to_string(index)));
        progress("count " + std::to_string(index) + text(" settled at %.3f MHz from 300 to 400 ns", settled.back() / 1e6) +
                 text(", %.3f MHz from 5 to 15 ns", search.settled[index] / 1e6));
    }
    progress(text("settled runs took %.2f CPU minutes so far", child_cpu_minutes() - cpu));

    // Run from the ramp to the end of the last count
    const Count& last = search.counts.back();
    const double stop = at_cycle(last.first_cycle + last.cycles) + 5e-9;
    Deck deck(setting, "start_full");
    deck.body("benches/start_full.sp");
    deck.line(stepped_source("ven", "sen", {{at_cycle(search.enable_cycle), vdd}}));
    deck.line(stepped_source("vhold", "shold", {{at_cycle(search.enable_cycle), vdd}, {at_cycle(search.release_cycle), 0}}));
    deck.line(stepped_source("vctrl_src", "vsrc", search.presets));
    for (int bit = 0; bit < 3; ++bit)
        deck.line(band_source(bit, search.counts, vdd));
    deck.control("tran 5p " + number_text(stop) + " 0 30p");
    for (std::size_t index = 0; index < search.counts.size(); ++index) {
        const Count& count = search.counts[index];
        std::string from = number_text(at_cycle(count.first_cycle));
        std::string to = number_text(at_cycle(count.first_cycle + count.cycles));
        std::string suffix = "_" + std::to_string(index);
        deck.control("meas tran vbnf" + suffix + " avg v(vbnf) from=" + from + " to=" + to);
        deck.control("meas tran vbpf" + suffix + " avg v(vbpf) from=" + from + " to=" + to);
        for (const auto& plate : off_plates(count.band))
            deck.control("meas tran " + plate + suffix + " avg v(xvco." + plate + ") from=" + from + " to=" + to);
    }
    deck.control("wrdata start_full.txt v(out)");
    auto values = measured(deck.run());
    progress(text("full run took %.2f CPU minutes", child_cpu_minutes() - cpu));

    // Count each window as the logic does and compare it with the settled ring
    auto table = Waveforms::read(deck.path("start_full.txt"));
    const auto edges = crossings(table["v(out)"], 0.5 * vdd, Edge::rising);
    BandSearch again;
    std::vector<double> counted;
    for (std::size_t index = 0; index < search.counts.size(); ++index) {
        const Count& count = search.counts[index];
        if (again.next().band != count.band)
            throw MeasureError("the full run's counts chose band " + std::to_string(again.next().band) + " at count " +
                               std::to_string(index) + ", where the short runs chose " + std::to_string(count.band));
        auto inside = window(edges, at_cycle(count.first_cycle), at_cycle(count.first_cycle + count.cycles));
        if (inside.size() < 2)
            throw MeasureError("the ring stops in count " + std::to_string(index) + " of the full run");
        counted.push_back(frequency(inside));
        int fdiv = window_edges(counted.back(), count.cycles, reference_period, divide_ratio);
        again.record(fdiv);
        std::string suffix = "_" + std::to_string(index);
        std::string plates;
        for (const auto& plate : off_plates(count.band))
            plates += " " + plate + text(" %.3f", measured(values, plate + suffix));
        progress("count " + std::to_string(index) + ", band " + std::to_string(count.band) +
                 text(", vctrl %.3f V", preset_share(count.preset) * vdd) + text(": %.3f MHz", counted.back() / 1e6) +
                 text(" against %.3f MHz settled", settled[index] / 1e6) +
                 text(" (%+.3f%%)", 100 * (counted.back() / settled[index] - 1)) + ", " + std::to_string(fdiv) +
                 " of " + std::to_string(count.cycles) + text(", vbnf %.4f V", measured(values, "vbnf" + suffix)) +
                 text(", vbpf %.4f V", measured(values, "vbpf" + suffix)) + (plates.empty() ? "" : ", plates" + plates + " V"));
    }
    progress("band " + std::to_string(again.chosen()) + " chosen by the full run");
    progress(text("full start-up run took %.2f CPU minutes", child_cpu_minutes() - cpu));
    figure("full_drift_pct", largest_drift_pct(counted, settled));
}

// Band 0 at the middle preset with hold high from reset, once from the supply ramp and once
// from the operating point at the full supply, with the enable at the logic's time in both
void start_power_bench(const std::string& corner) {
    Setting setting = setting_for("start-power", start_cells, corner);
    const double vdd = setting.corner.vdd;
    progress("power-up runs at " + setting.corner.name + text(", %.2f V", vdd) + text(", %.0f C", setting.corner.temp));
    double cpu = child_cpu_minutes();
    const double enable = at_cycle(BandSearch::bias_cycles);
    const double sample = enable + 1.7e-6;
    const double plates_at = enable + 2e-6;
    const auto plates = off_plates(0);

    // Run from the ramp and from the operating point
    const std::vector<std::string> starts{"ramp", "op"};
    std::vector<double> found;
    for (std::size_t run = 0; run < starts.size(); ++run) {
        std::string name = "start_power_" + starts[run];
        Deck deck(setting, name);
        deck.body("benches/start_full.sp");
        deck.line(".param from_op=" + std::to_string(run));
        deck.line(stepped_source("ven", "sen", {{enable, vdd}}));
        deck.line("ehold shold 0 vdd 0 1");
        deck.line("ectrl vsrc 0 vdd 0 " + number_text(preset_share(Preset::middle)));
        for (int bit = 0; bit < 3; ++bit)
            deck.line("vband" + std::to_string(bit) + " sb" + std::to_string(bit) + " 0 0");
        deck.control("tran 5p " + number_text(plates_at + 1e-9) + " 0 30p");
        for (const auto& plate : plates)
            deck.control("meas tran " + plate + " avg v(xvco." + plate + ") from=" + number_text(plates_at - 10e-9) +
                         " to=" + number_text(plates_at));
        deck.control("wrdata " + name + ".txt v(out)");
        auto values = measured(deck.run());
        auto table = Waveforms::read(deck.path(name + ".txt"));
        found.push_back(window_frequency(table["v(out)"], vdd, sample - 10e-9, sample + 10e-9, "in the run from the " + starts[run]));
        std::string levels;
        for (const auto& plate : plates)
            levels += " " + plate + text(" %.3f", measured(values, plate));
        progress("from the " + starts[run] + text(": %.3f MHz", found.back() / 1e6) +
                 text(" at %.2f us after enable,", (sample - enable) * 1e6) + " plates" + levels +
                 text(" V at %.2f us", (plates_at - enable) * 1e6) + text(", %.2f CPU minutes so far", child_cpu_minutes() - cpu));
    }
    figure("power_ramp_mhz", found[0] / 1e6);
    figure("power_op_mhz", found[1] / 1e6);
    figure("power_difference_pct", 100 * std::fabs(found[0] - found[1]) / found[1]);
}

}  // namespace weylock
