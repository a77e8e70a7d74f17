// Monitor self-noise and power

#include "benches.hpp"
#include "edges.hpp"
#include "monitor_decks.hpp"
#include "noise.hpp"
#include "spice.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <future>
#include <sstream>

namespace weylock {

namespace {

constexpr double period = monitor_period;
constexpr double first_edge = monitor_first_edge;

// .noise sweep and the band of the estimate. Noise slower than a whole sweep of 16 codes
// (about 0.4 ms with its calibration) only moves the mean, so the band starts at 1 kHz.
constexpr double noise_from = 1e3;
constexpr double noise_to = 100e9;
constexpr int noise_per_decade = 10;
constexpr double slow_band = 1e6;  // reported apart, mostly flicker

// Edges of this reference cycle give the slopes, the first one being settled from the
// operating point
constexpr int slope_cycle = 1;
constexpr double slope_step = 2e-12;
constexpr double latest_crossing = 9e-9;

// Input ramp for the trip points, fractions of vdd
constexpr double trip_low = 0.2;
constexpr double trip_high = 0.8;
constexpr double trip_ramp = 100e-9;

// Each bias line is moved by this much either side in the gain runs
constexpr double line_step = 2e-3;

// A sigma reading that the self-noise is set against
constexpr double reading = 10e-12;

// Power runs: reference cycles 2 to 7 at a middle code
constexpr int power_code = 64;
constexpr int power_skip = 2;
constexpr int power_cycles = 7;
constexpr double power_stop = first_edge + power_cycles * period + 0.2e-9;
constexpr double power_step = 10e-12;

enum Path { reference_path = 0, divider_path = 1, latch_path = 2 };

// Where a held node sits
enum class Level {
    trip,    // the input at which `sense` crosses mid-rail on a slow ramp
    common,  // the mean of the node and `sense` where they cross in the edge run
    half,    // mid-rail
    supply,
};

struct Hold {
    std::string node;
    Level level;
    std::string sense;
    double value = 0;
};

// One stage with its inputs held and its output free. Its own devices are those of its
// instances, or only the ones listed (every device of a mux).
struct Stage {
    std::string name;
    Path path;
    std::vector<Hold> holds;
    std::string output;    // node, or the first of a differential pair
    std::string inverse;   // the pair's other node, or empty
    std::vector<std::string> instances;
    std::vector<std::string> devices;
    double level = 0;  // output at the held point
    double slope = 0;
};

// Stages of one path from its input pin to the latch
std::vector<Stage> path_stages(Path path) {
    const bool reference = path == reference_path;
    const std::string pin = reference ? "ref" : "fdiv";
    const std::string input = reference ? "xmon.xs2dr" : "xmon.xs2dd";
    const std::string mux = reference ? "xmon.xmux" : "xmon.xmuxd";
    const std::string converter = reference ? "xmon.xd2sc" : "xmon.xd2sd";
    const std::string chain = reference ? "xmon.v" : "xmon.f";
    const std::string cell = reference ? "xmon.xv" : "xmon.xf";
    const std::string out = reference ? "xmon.clk" : "xmon.d";
    const std::string tag = reference ? "reference " : "divider ";
    const std::string split_p = reference ? "xmon.rp" : "xmon.dp";
    const std::string split_n = reference ? "xmon.rn" : "xmon.dn";

    std::vector<Stage> stages;
    stages.push_back({tag + "input gate", path, {{pin, Level::trip, input + ".x"}}, input + ".x", "", {input},
                      {"xmp1", "xmp2", "xmn1", "xmn2"}});
    stages.push_back({tag + "input inverter", path, {{input + ".x", Level::trip, input + ".a"}}, input + ".a", "",
                      {input}, {"xmp3", "xmn3"}});

    // The pass gate of the true branch sits behind the held node b and is left out
    stages.push_back({tag + "input drivers and mux", path,
                      {{input + ".a", Level::trip, split_n}, {input + ".b", Level::trip, split_p}}, chain + "0p",
                      chain + "0n", {input, mux}, {"xmp4", "xmn4", "xmp6", "xmn6"}});
    for (int k = 1; k <= 5; ++k) {
        std::string in = chain + std::to_string(k - 1), here = chain + std::to_string(k);
        stages.push_back({tag + "cell " + std::to_string(k), path, {{in + "p", Level::common, in + "n"}, {in + "n", Level::common, in + "p"}},
                          here + "p", here + "n", {cell + std::to_string(k)}, {}});
    }
    stages.push_back({tag + "converter input", path,
                      {{chain + "5p", Level::common, chain + "5n"}, {chain + "5n", Level::common, chain + "5p"}},
                      converter + ".o1", "", {converter}, {"xmn1", "xmn2", "xmp1", "xmp2", "xmn3", "xmp5"}});
    stages.push_back({tag + "converter buffer 1", path, {{converter + ".o1", Level::trip, converter + ".o2"}},
                      converter + ".o2", "", {converter}, {"xmp6", "xmn6"}});
    stages.push_back({tag + "converter buffer 2", path, {{converter + ".o2", Level::trip, converter + ".o3"}},
                      converter + ".o3", "", {converter}, {"xmp7", "xmn7"}});
    stages.push_back({tag + "converter buffer 3", path, {{converter + ".o3", Level::trip, out}}, out, "", {converter},
                      {"xmp8", "xmn8"}});
    return stages;
}

// The latch evaluating with both data inputs at mid-rail, where its sense nodes balance. At
// that operating point its gain from d to the sense nodes is small (0.05 at tt), so the noise
// referred to its input comes out high rather than low. In the edge runs db has fallen before
// d rises, so the decision follows d alone and the data converter of db is left out.
Stage latch_stage() {
    return {"latch",
            latch_path,
            {{"xmon.d", Level::half, ""}, {"xmon.db", Level::half, ""}, {"xmon.clk", Level::supply, ""}},
            "xmon.xlatch.ra",
            "xmon.xlatch.rb",
            {"xmon.xlatch"},
            {}};
}

// Subcircuit of each instance inside the monitor
std::map<std::string, std::string> monitor_instances(const Setting& setting) {
    std::map<std::string, std::string> found;
    std::istringstream lines(read_text(setting.root + "/circuits/monitor.spice"));
    for (std::string line; std::getline(lines, line);) {
        auto words = words_of(line);
        if (words.size() < 2 || std::tolower(static_cast<unsigned char>(words[0][0])) != 'x')
            continue;
        found["xmon." + lowercase(words[0])] = lowercase(words.back());
    }
    return found;
}

// Noise vectors of a stage's own transistors
std::vector<std::string> own_vectors(const Setting& setting, const Stage& stage) {
    const auto instances = monitor_instances(setting);
    const auto devices = kit_devices({setting.netlist, setting.root + "/circuits/monitor.spice"});
    std::vector<std::string> vectors;
    for (const auto& instance : stage.instances) {
        auto cell = instances.find(instance);
        if (cell == instances.end() || !devices.count(cell->second))
            throw MeasureError("the monitor holds no instance " + instance + " with kit transistors");
        for (const auto& [name, model] : devices.at(cell->second)) {
            bool listed = stage.devices.empty() || cell->second == "mon_mux" ||
                          std::find(stage.devices.begin(), stage.devices.end(), name) != stage.devices.end();
            if (listed)
                vectors.push_back("onoise.m." + instance + "." + name + ".m" + model);
        }
    }
    std::size_t wanted = stage.devices.size();
    if (vectors.empty() || (wanted && stage.instances.size() == 1 && vectors.size() != wanted))
        throw MeasureError("found " + std::to_string(vectors.size()) + " of the devices of " + stage.name);
    return vectors;
}

std::string output_of(const Stage& stage) {
    return stage.inverse.empty() ? "v(" + stage.output + ")" : "v(" + stage.output + "," + stage.inverse + ")";
}

// Code bits as held levels
void code_levels(Deck& deck, int code, double vdd, const std::string& prefix) {
    for (int bit = 0; bit < 7; ++bit)
        deck.line("vd" + std::to_string(bit) + " " + prefix + std::to_string(bit) + " 0 dc " +
                  number_text(vdd * ((code >> bit) & 1)));
}

// The monitor held for one stage, with ref and fdiv low unless the stage holds them. A deck
// with no holds takes its .noise from vref, which then needs an AC value.
Deck held_deck(const Setting& setting, const std::string& name, int code, const std::vector<Hold>& holds) {
    Deck deck(setting, name);
    deck.include("circuits/monitor.spice");
    deck.body("benches/monitor_noise.sp");
    code_levels(deck, code, setting.corner.vdd, "d");
    for (const char* pin : {"ref", "fdiv"})
        if (std::none_of(holds.begin(), holds.end(), [&](const Hold& hold) { return hold.node == pin; }))
            deck.line("v" + std::string(pin) + " " + pin + " 0 dc 0" + (holds.empty() && std::string(pin) == "ref" ? " ac 1" : ""));
    return deck;
}

std::string hold_source(std::size_t index) { return "vhold" + std::to_string(index); }

Crossing crossing_after(const Trace& trace, double level, double from, double to, const std::string& what) {
    try {
        return first_crossing(trace, level, from, to);
    } catch (const MeasureError&) {
        throw MeasureError(what + text(" does not cross %.3f V after the edge", level));
    }
}

Trace difference(const Waveforms& table, const std::string& first, const std::string& second) {
    Trace trace = table["v(" + first + ")"];
    const auto& other = table["v(" + second + ")"].value;
    for (std::size_t n = 0; n < trace.value.size(); ++n)
        trace.value[n] -= other[n];
    return trace;
}

// Whole monitor with both edges in each cycle, as in the monitor bench
Waveforms edge_run(const Setting& setting, int code, const std::vector<std::string>& nodes) {
    const double vdd = setting.corner.vdd;
    Deck deck = monitor_deck(setting, "monitor_noise_edges");
    code_levels(deck, code, vdd, "sd");
    deck.line(divider_source(std::vector<double>(slope_cycle + 1, 0.0), vdd));
    std::string saved;
    for (const auto& node : nodes)
        saved += " v(" + node + ")";
    deck.line(".save" + saved);
    double stop = first_edge + slope_cycle * period + latest_crossing + 1e-9;
    deck.control("tran 1p " + number_text(stop) + " 0 " + number_text(slope_step));
    deck.control("wrdata monitor_noise_edges.txt" + saved);
    deck.run();
    return Waveforms::read(deck.path("monitor_noise_edges.txt"));
}

// Levels of the trip holds from a slow ramp of the stage's inputs
void find_trips(const Setting& setting, int code, Stage& stage, const std::string& name) {
    const double vdd = setting.corner.vdd;
    Deck deck = held_deck(setting, name, code, stage.holds);
    deck.line(".options klu");
    std::string saved;
    for (std::size_t i = 0; i < stage.holds.size(); ++i) {
        const auto& hold = stage.holds[i];
        deck.line(hold_source(i) + " " + hold.node + " 0 pwl(0 " + number_text(trip_low * vdd) + " " +
                  number_text(trip_ramp) + " " + number_text(trip_high * vdd) + ")");
        saved += " v(" + hold.node + ") v(" + hold.sense + ")";
    }
    deck.line(".save" + saved);
    deck.control("tran 10p " + number_text(trip_ramp) + " 0 100p");
    deck.control("wrdata " + name + ".txt" + saved);
    deck.run();
    auto table = Waveforms::read(deck.path(name + ".txt"));
    for (auto& hold : stage.holds) {
        std::vector<double> found;
        for (Edge edge : {Edge::rising, Edge::falling})
            for (double time : crossings(table["v(" + hold.sense + ")"], 0.5 * vdd, edge))
                found.push_back(time);
        if (found.size() != 1)
            throw MeasureError(hold.sense + " crosses mid-rail " + std::to_string(found.size()) +
                               " times on its input ramp in " + stage.name);
        hold.value = value_at(table["v(" + hold.node + ")"], found.front());
    }
}

// Noise of one held stage: the own and the rest integrated over the band, in V^2. The latch
// gives its input-referred noise up to its own bandwidth and nothing shared.
struct HeldNoise {
    double level;
    double own;
    double shared;
    double own_slow;  // own below slow_band
};

HeldNoise stage_noise(const Setting& setting, int code, const Stage& stage, const std::string& name, double latch_band) {
    Deck deck = held_deck(setting, name, code, stage.holds);
    for (std::size_t i = 0; i < stage.holds.size(); ++i)
        deck.line(hold_source(i) + " " + stage.holds[i].node + " 0 dc " + number_text(stage.holds[i].value) +
                  (i == 0 ? " ac 1" : ""));
    const std::string output = output_of(stage);
    deck.control("op");
    deck.control("let held_level = " + output);
    deck.control("print held_level");
    deck.control("noise " + output + " " + hold_source(0) + " dec " + std::to_string(noise_per_decade) + " " +
                 number_text(noise_from) + " " + number_text(noise_to) + " 1");
    deck.control("setplot previous");
    auto vectors = own_vectors(setting, stage);
    deck.control("let own = 0 * onoise_spectrum");
    for (std::size_t i = 0; i < vectors.size(); i += 6) {
        std::string sum = "let own = own";
        for (std::size_t k = i; k < std::min(vectors.size(), i + 6); ++k)
            sum += " + " + vectors[k] + "^2";
        deck.control(sum);
    }
    deck.control("wrdata " + name + ".txt onoise_spectrum inoise_spectrum own");
    auto values = measured(deck.run());

    auto table = Waveforms::read(deck.path(name + ".txt"));
    Trace total = table["onoise_spectrum"], own = table["own"], input = table["inoise_spectrum"];
    check_trace(total, 10, name);
    for (auto* trace : {&total, &input})
        for (double& value : trace->value)
            value *= value;
    double total_v2 = model::integrate(total.time, total.value, noise_from, noise_to);
    double own_v2 = model::integrate(own.time, own.value, noise_from, noise_to);
    if (!(own_v2 <= 1.01 * total_v2))
        throw MeasureError(stage.name + text(" carries %.1f%% of its own output noise", 100 * own_v2 / total_v2));
    double level = measured(values, "held_level");
    double own_slow = model::integrate(own.time, own.value, noise_from, slow_band);
    if (stage.path == latch_path) {
        if (!(std::fabs(level) < 0.01))
            throw MeasureError(text("the latch's sense nodes sit %.3f V apart at the held point", level));
        return {level, model::integrate(input.time, input.value, noise_from, latch_band), 0,
                model::integrate(input.time, input.value, noise_from, slow_band)};
    }
    return {level, own_v2, std::max(0.0, total_v2 - own_v2), own_slow};
}

// Bias lines of the chains, which hold their level in the edge runs
const std::vector<std::string> bias_lines{"xmon.vbnv", "xmon.vbpv", "xmon.vbnf", "xmon.vbpf"};

// Clock lead over the data edge (s) with each line moved either side of its level
std::vector<double> line_gains(const Setting& setting, int code, const std::vector<double>& levels) {
    const double vdd = setting.corner.vdd;
    Deck deck = monitor_deck(setting, "monitor_noise_lines");
    code_levels(deck, code, vdd, "sd");
    deck.line(divider_source({0.0}, vdd));
    for (std::size_t i = 0; i < bias_lines.size(); ++i)
        deck.line("vline" + std::to_string(i) + " " + bias_lines[i] + " 0 dc " + number_text(levels[i]));
    deck.line(".save v(xmon.clk) v(xmon.d) v(xmon.db)");
    double stop = first_edge + latest_crossing;
    auto file = [](std::size_t line, int side) { return "monitor_noise_lines_" + std::to_string(line) + (side ? "_high.txt" : "_low.txt"); };
    for (std::size_t i = 0; i < bias_lines.size(); ++i)
        for (int side = 0; side < 2; ++side) {
            for (std::size_t k = 0; k < bias_lines.size(); ++k)
                deck.control("alter vline" + std::to_string(k) + " = " +
                             number_text(levels[k] + (k == i ? (side ? line_step : -line_step) : 0.0)));
            deck.control("tran 5p " + number_text(stop) + " 0 5p");
            deck.control("wrdata " + file(i, side) + " v(xmon.clk) v(xmon.d) v(xmon.db)");
        }
    deck.run();

    std::vector<double> gains;
    for (std::size_t i = 0; i < bias_lines.size(); ++i) {
        double lead[2];
        for (int side = 0; side < 2; ++side) {
            auto table = Waveforms::read(deck.path(file(i, side)));
            auto clock = window(crossings(table["v(xmon.clk)"], 0.5 * vdd, Edge::rising), first_edge - 1e-9, stop);
            auto data = window(crossings(difference(table, "xmon.d", "xmon.db"), 0.0, Edge::rising), first_edge - 1e-9, stop);
            if (clock.empty() || data.empty())
                throw MeasureError("a clock or data edge is missing from the run with " + bias_lines[i] + " moved");
            lead[side] = clock.front() - data.front();
        }
        gains.push_back((lead[1] - lead[0]) / (2 * line_step));
        progress("  " + bias_lines[i] + text(" at %.4f V moves the clock lead", levels[i]) +
                 text(" by %+.3f ps/mV", gains.back() * 1e9));
    }
    return gains;
}

// Levels of the lines at the operating point
std::vector<double> line_levels(const Setting& setting, int code) {
    Deck deck = held_deck(setting, "monitor_noise_levels", code, {});
    deck.control("op");
    for (std::size_t i = 0; i < bias_lines.size(); ++i) {
        deck.control("let line_level_" + std::to_string(i) + " = v(" + bias_lines[i] + ")");
        deck.control("print line_level_" + std::to_string(i));
    }
    auto values = measured(deck.run());
    std::vector<double> levels;
    for (std::size_t i = 0; i < bias_lines.size(); ++i)
        levels.push_back(measured(values, "line_level_" + std::to_string(i)));
    return levels;
}

// Noise of the lines through their gains, as one timing noise (s rms). A source that weights
// each line by its gain keeps the lines' correlation.
double line_noise(const Setting& setting, int code, const std::vector<double>& gains) {
    Deck deck = held_deck(setting, "monitor_noise_bias", code, {});
    std::string sum;
    for (std::size_t i = 0; i < bias_lines.size(); ++i)
        sum += (i ? " + " : "") + number_text(gains[i]) + " * v(" + bias_lines[i] + ")";
    deck.line("blead lead 0 v = " + sum);
    deck.control("noise v(lead) vref dec " + std::to_string(noise_per_decade) + " " + number_text(noise_from) + " " +
                 number_text(noise_to));
    deck.control("setplot previous");
    deck.control("wrdata monitor_noise_bias.txt onoise_spectrum");
    deck.run();
    auto table = Waveforms::read(deck.path("monitor_noise_bias.txt"));
    Trace density = table["onoise_spectrum"];
    check_trace(density, 10, "monitor_noise_bias.txt");
    for (double& value : density.value)
        value *= value;
    double slow = model::integrate(density.time, density.value, noise_from, slow_band);
    progress(text("  bias lines below 1 MHz alone: %.3f ps rms", std::sqrt(slow) * 1e12));
    return std::sqrt(model::integrate(density.time, density.value, noise_from, noise_to));
}

}  // namespace

void monitor_noise_bench(const std::string& corner) {
    Setting setting = setting_for("monitor", monitor_cells, corner);
    const double vdd = setting.corner.vdd;
    progress("monitor self-noise estimate at " + setting.corner.name + " from .noise at bias points");

    // Find the 50% code of the undisplaced edge
    Deck coarse = coarse_deck(setting, 0.0, "monitor_noise_coarse");
    int code = coarse_result(setting, coarse.run(), 0.0).centre;
    progress("  code of the 50% point: " + std::to_string(code));

    // Run both edges through the monitor for the slopes and the common levels
    std::vector<Stage> stages = path_stages(reference_path);
    for (auto& stage : path_stages(divider_path))
        stages.push_back(stage);
    stages.push_back(latch_stage());
    std::vector<std::string> nodes{"xmon.xlatch.ra", "xmon.xlatch.rb"};
    for (const auto& stage : stages) {
        nodes.push_back(stage.output);
        if (!stage.inverse.empty())
            nodes.push_back(stage.inverse);
        for (const auto& hold : stage.holds)
            nodes.push_back(hold.node);
    }
    std::sort(nodes.begin(), nodes.end());
    nodes.erase(std::unique(nodes.begin(), nodes.end()), nodes.end());
    nodes.erase(std::remove(nodes.begin(), nodes.end(), "ref"), nodes.end());
    nodes.erase(std::remove(nodes.begin(), nodes.end(), "fdiv"), nodes.end());
    nodes.push_back("ref");
    nodes.push_back("fdiv");
    auto edges = edge_run(setting, code, nodes);
    const double edge = first_edge + slope_cycle * period, from = edge - 0.3e-9, to = edge + latest_crossing;

    // Hold each differential input at its common level where the pair crosses
    for (auto& stage : stages)
        for (auto& hold : stage.holds) {
            if (hold.level == Level::supply)
                hold.value = vdd;
            if (hold.level == Level::half)
                hold.value = 0.5 * vdd;
            if (hold.level != Level::common)
                continue;
            auto crossing = crossing_after(difference(edges, hold.node, hold.sense), 0.0, from, to, hold.node);
            hold.value = 0.5 * (value_at(edges["v(" + hold.node + ")"], crossing.time) +
                                value_at(edges["v(" + hold.sense + ")"], crossing.time));
        }

    // The latch integrates its input until its sense nodes have fallen a threshold, which
    // sets the bandwidth of the noise that it samples
    auto clock = crossing_after(edges["v(xmon.clk)"], 0.5 * vdd, from, to, "the latch clock");
    Trace sense = edges["v(xmon.xlatch.ra)"];
    const auto& other = edges["v(xmon.xlatch.rb)"].value;
    for (std::size_t n = 0; n < sense.value.size(); ++n)
        sense.value[n] = 0.5 * (sense.value[n] + other[n]);
    auto regeneration = crossing_after(sense, 0.75 * vdd, clock.time, to, "the latch's sense nodes");
    double integration = regeneration.time - clock.time;
    double latch_band = 1 / (2 * integration);
    progress(text("  latch integrates for %.1f ps", integration * 1e12) + text(", noise band %.2f GHz", latch_band * 1e-9));

    // Find the trip points, then each stage's noise at its held point
    std::vector<model::StageNoise> found, slow;
    for (std::size_t i = 0; i < stages.size(); ++i) {
        auto& stage = stages[i];
        std::string name = "monitor_noise_" + std::to_string(i);
        if (std::any_of(stage.holds.begin(), stage.holds.end(), [](const Hold& hold) { return hold.level == Level::trip; }))
            find_trips(setting, code, stage, name + "_trip");
        auto noise = stage_noise(setting, code, stage, name, latch_band);
        stage.level = noise.level;

        // Slope of the output through its held level, or of the data difference for the latch
        Trace output = stage.inverse.empty() ? edges["v(" + stage.output + ")"] : difference(edges, stage.output, stage.inverse);
        if (stage.path == latch_path) {
            output = edges["v(xmon.d)"];
            stage.level = 0.5 * vdd;
        }
        stage.slope = crossing_after(output, stage.level, from, to, stage.name).slope;
        found.push_back({stage.name, int(stage.path), noise.own, noise.shared, stage.slope});
        slow.push_back({stage.name, int(stage.path), noise.own_slow, 0, stage.slope});
        progress("  " + stage.name + text(": held at %.3f V,", stage.holds.front().value) +
                 text(" own %.3f mV rms,", std::sqrt(noise.own) * 1e3) + text(" rest %.3f mV rms,", std::sqrt(noise.shared) * 1e3) +
                 text(" slope %.2f V/ns,", stage.slope * 1e-9) + text(" %.4f ps", std::sqrt(noise.own) / stage.slope * 1e12));
    }

    // Bias lines through the clock lead's gain to each
    auto gains = line_gains(setting, code, line_levels(setting, code));
    double lines = line_noise(setting, code, gains);

    auto noise = model::self_noise(found, lines);
    double below = model::self_noise(slow, 0).own;
    double bias = model::sigma_bias(reading, noise.total);
    progress(text("self-noise estimate: stages' own %.3f ps rms,", noise.own * 1e12) +
             text(" rest %.3f ps rms,", noise.shared * 1e12) + text(" bias lines %.3f ps rms,", noise.lines * 1e12) +
             text(" total %.3f ps rms", noise.total * 1e12));
    progress(text("stages' own noise below 1 MHz alone: %.3f ps rms", below * 1e12));
    progress(text("a 10 ps reading reads %.3f%% high with it", bias * 100));

    figure("self_noise_ps", noise.total * 1e12);
    figure("self_noise_stages_ps", noise.own * 1e12);
    figure("self_noise_lines_ps", noise.lines * 1e12);
    figure("sigma_bias_pct", bias * 100);
}

void monitor_power_bench(const std::string& corner) {
    Setting setting = setting_for("monitor", monitor_cells, corner);
    const double vdd = setting.corner.vdd;
    progress("monitor power at " + setting.corner.name + ", code " + std::to_string(power_code) +
             ", enabled, sampling and calibrating");

    // Run both modes side by side
    auto deck_for = [&](int cal) {
        Deck deck(setting, cal ? "monitor_power_cal" : "monitor_power");
        deck.include("circuits/monitor.spice");
        deck.body("benches/monitor_power.sp");
        deck.param("code", power_code);
        deck.param("cal", cal);
        deck.line(".save v(ref) v(xmon.ring) v(mon_clk) i(vmon) i(vimon) i(vdrive)");
        deck.control("tran 5p " + number_text(power_stop) + " 0 " + number_text(power_step));
        deck.control("wrdata " + std::string(cal ? "monitor_power_cal" : "monitor_power") +
                     ".txt v(ref) v(xmon.ring) v(mon_clk) i(vmon) i(vimon) i(vdrive)");
        return deck;
    };
    Deck sampling = deck_for(0), calibrating = deck_for(1);
    auto other = std::async(std::launch::async, [&] { calibrating.run(); });
    try {
        sampling.run();
    } catch (...) {
        other.wait();
        throw;
    }
    other.get();

    // Average over whole reference cycles after the first ones
    const double from = first_edge + power_skip * period, to = first_edge + power_cycles * period;
    struct Mode {
        const char* name;
        const Deck& deck;
        const char* file;
    };
    for (const Mode& mode : {Mode{"sampling", sampling, "monitor_power.txt"}, Mode{"calibrating", calibrating, "monitor_power_cal.txt"}}) {
        auto table = Waveforms::read(mode.deck.path(mode.file));
        double monitor_w = -average(table["i(vmon)"], from, to) * vdd;
        double imon_w = average(table["i(vimon)"], from, to) * vdd;
        double drivers_w = -average(table["i(vdrive)"], from, to) * vdd;
        bool calibrating_mode = std::string(mode.name) == "calibrating";
        if (calibrating_mode) {
            // The ring must run and the prescaler divide it by 16
            auto ring = window(crossings(table["v(xmon.ring)"], 0.5 * vdd, Edge::rising), from, to);
            auto divided = window(crossings(table["v(mon_clk)"], 0.5 * vdd, Edge::rising), 2.1e-9, power_stop);
            if (ring.size() < 3 || divided.size() < 2)
                throw MeasureError("the ring or the prescaler does not run in calibration");
            double ratio = mean_period(divided) / mean_period(ring);
            if (std::fabs(ratio / 16 - 1) > 0.01)
                throw MeasureError(text("the prescaler output is %.2f ring periods, not 16", ratio));
            progress(text("  ring period %.3f ns", mean_period(ring) * 1e9) + text(", prescaler %.2f ring periods", ratio));
        }
        // Take the quiet draw from the half cycle before each falling reference edge
        double quiet_w = 0;
        for (int cycle = power_skip; cycle < power_cycles; ++cycle) {
            double edge = first_edge + cycle * period;
            quiet_w -= average(table["i(vmon)"], edge + 0.4 * period, edge + 0.475 * period) * vdd / (power_cycles - power_skip);
        }
        progress(std::string("  ") + mode.name + text(": monitor supply %.1f uW,", monitor_w * 1e6) +
                 text(" %.1f uW of it between edges,", quiet_w * 1e6) +
                 text(" imon %.1f uW from the bias block,", imon_w * 1e6) + text(" input drivers and loads %.1f uW", drivers_w * 1e6));
        figure(calibrating_mode ? "cal_power_uw" : "sweep_power_uw", (monitor_w + imon_w) * 1e6);
    }
}

}  // namespace weylock
