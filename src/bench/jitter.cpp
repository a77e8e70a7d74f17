// Random jitter estimate from simulated sensitivities and .noise

#include "jitter.hpp"

#include "edges.hpp"
#include "noise.hpp"

#include <sys/resource.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <future>
#include <sstream>
#include <tuple>

namespace weylock {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double carrier_hz = 800e6;
constexpr int divide_by = 16;
constexpr double band_low = 10e3;
constexpr double band_high = 25e6;

// A kick of 2 fC is about 1% of a ring node's swing charge. Half the charge gave half the
// shift within 3% at ss.
constexpr double kick_charge = 2e-15;
constexpr double kick_edge = 2e-12;
constexpr double kick_flat = 6e-12;
constexpr double steps_per_cycle = 200;

// .noise
constexpr double white_hz = 1e9;
constexpr double sweep_top = 1e9;
constexpr double edge_sweep_top = 20e9;
constexpr double trip_low = 0.3;  // input ramp for the trip points, fractions of vdd
constexpr double trip_high = 0.7;
constexpr double trip_ramp = 100e-9;

// Ring gain to its bias current and to its filtered lines, from two runs at -step and +step
constexpr double gain_step = 0.5e-6;
constexpr double line_step = 2e-3;

const char* const ring_nodes[] = {"n1", "n2", "n3"};

// Offsets of the table: ten a decade from 10 kHz, and 25 MHz
std::vector<double> offsets() {
    std::vector<double> hz;
    for (int i = 0; i <= 33; ++i)
        hz.push_back(band_low * std::pow(10.0, i / 10.0));
    hz.push_back(band_high);
    return hz;
}

// A noise density from ngspice's onoise_spectrum (V/sqrt(Hz), or A/sqrt(Hz) through a 1 ohm CCVS)
Trace spectrum(const std::string& path) {
    auto table = Waveforms::read(path);
    Trace trace = table["onoise_spectrum"];
    check_trace(trace, 10, path);
    for (double& value : trace.value)
        value *= value;
    return trace;
}

// Lock point

struct Lock {
    int band;
    double vctrl;
    model::LinearLoop loop;
};

// Band that holds 800 MHz nearest mid-window, as the loop bench chooses it
Lock lock_at(const model::Parameters& parameters) {
    int band = model::central_band(parameters, divide_by);
    return {band, model::lock_point(parameters, band, divide_by).vctrl, model::linear_loop(parameters, band, divide_by)};
}

// Ring transients

struct Schedule {
    double period;
    std::vector<double> starts;  // kick starts
    double stop;
};

Schedule kick_schedule(const JitterPlan& plan) {
    Schedule schedule;
    schedule.period = 1 / carrier_hz;
    for (int k = 0; k < plan.kicks; ++k)
        schedule.starts.push_back(plan.warm_up + k * plan.kick_spacing * schedule.period);
    schedule.stop = schedule.starts.back() + plan.kick_spacing * schedule.period;
    return schedule;
}

double kick_centre(double start) { return start + kick_edge + 0.5 * kick_flat; }

void ring_parameters(Deck& deck, const Lock& lock) {
    deck.param("vctrl_v", lock.vctrl);
    for (int bit = 0; bit < 3; ++bit)
        deck.param("b" + std::to_string(bit), (lock.band >> bit) & 1);
}

void ring_steps(Deck& deck) {
    for (const char* name : {"extra", "extra_p", "step_n", "step_p"})
        deck.param(name, 0);
}

// Every deck holds the same kick sources, so the runs share their breakpoints and differ
// only in the one node that is kicked, or none for the reference run
Deck kick_deck(const Setting& setting, const Lock& lock, const Schedule& schedule, int kicked, double charge,
               const std::string& name) {
    Deck deck(setting, name);
    ring_parameters(deck, lock);
    ring_steps(deck);
    deck.body("benches/jitter_ring.sp");

    // Relax reltol to 1e-4 for the kicks alone. On the 8 kicks of n1 at ss the shifts moved
    // by 0.034 ps at most, against 0.41 ps with tmax doubled instead.
    deck.line(".options reltol=1e-4");
    double amplitude = charge / (kick_edge + kick_flat);
    for (int node = 0; node < 3; ++node) {
        double level = node == kicked ? amplitude : 0;
        std::string source = "ikick" + std::to_string(node + 1) + " 0 xvco." + ring_nodes[node] + " pwl(0 0";
        for (double start : schedule.starts)
            source += " " + number_text(start) + " 0 " + number_text(start + kick_edge) + " " + number_text(level) + " " +
                      number_text(start + kick_edge + kick_flat) + " " + number_text(level) + " " +
                      number_text(start + 2 * kick_edge + kick_flat) + " 0";
        deck.line(source + ")");
    }
    double step = schedule.period / steps_per_cycle;
    if (kicked < 0) {
        const std::string saved = "v(xvco.n1) v(xvco.n2) v(xvco.n3) v(out) v(ibias) i(vibias) v(xvco.vbp) v(vbnf) v(vbpf)";
        deck.line(".save " + saved);
        deck.control("tran 1p " + number_text(schedule.stop) + " 0 " + number_text(step));
        deck.control("wrdata " + name + ".txt " + saved);
    } else {
        deck.line(".save v(out)");
        deck.control("tran 1p " + number_text(schedule.stop) + " 0 " + number_text(step));
        deck.control("wrdata " + name + ".txt v(out)");
    }
    return deck;
}

Waveforms run_table(const Deck& deck, const std::string& name) {
    deck.run();
    return Waveforms::read(deck.path(name + ".txt"));
}

struct Reference {
    Waveforms table;
    std::vector<double> output;  // rising edges of out
    std::vector<double> n1;      // rising edges of n1, the phase origin
    double period;
};

model::Isf isf_of(const Reference& reference, const Waveforms& kicked, const Schedule& schedule, double level,
                  double charge) {
    auto edges = crossings(kicked["v(out)"], level, Edge::rising);
    std::vector<double> centres;
    for (double start : schedule.starts)
        centres.push_back(kick_centre(start));
    auto shifts = model::kick_shifts(reference.output, edges, schedule.starts, reference.period);
    return model::isf_from_kicks(model::cycle_phases(reference.n1, centres), shifts, charge);
}

// Ring noise at bias points across one cycle of the reference run

struct BiasPoint {
    double phase;
    double vbias;
    double vline;  // the ring's p line
    double vfixed_n;
    double vfixed_p;
    double node[3];
};

std::vector<BiasPoint> bias_points(const Reference& reference, double before, int count) {
    auto last = std::lower_bound(reference.n1.begin(), reference.n1.end(), before);
    if (last - reference.n1.begin() < 2)
        throw MeasureError("the reference run has no whole ring cycle before the first kick");
    double from = *(last - 2), to = *(last - 1);
    std::vector<BiasPoint> points;
    for (int p = 0; p < count; ++p) {
        BiasPoint point;
        point.phase = double(p) / count;
        double time = from + point.phase * (to - from);
        point.vbias = value_at(reference.table["v(ibias)"], time);
        point.vline = value_at(reference.table["v(xvco.vbp)"], time);
        point.vfixed_n = value_at(reference.table["v(vbnf)"], time);
        point.vfixed_p = value_at(reference.table["v(vbpf)"], time);
        for (int node = 0; node < 3; ++node)
            point.node[node] = value_at(reference.table[std::string("v(xvco.") + ring_nodes[node] + ")"], time);
        points.push_back(point);
    }
    return points;
}

// Noise vectors of the ring's transistors in a .noise run, n and p apart

struct RingDevices {
    std::vector<std::string> n;
    std::vector<std::string> p;
};

RingDevices ring_devices(const Setting& setting) {
    static const std::string kit_prefix = "sky130_fd_pr__";
    RingDevices devices;
    auto cells = kit_devices({setting.netlist});
    for (const auto& [instance, model] : cells["vco"]) {
        auto& group = model[kit_prefix.size()] == 'n' ? devices.n : devices.p;
        group.push_back("onoise.m.xvco." + instance + ".m" + model);
    }
    if (devices.n.empty() || devices.p.empty())
        throw MeasureError("found no n or p transistors of the vco subcircuit in " + setting.netlist);
    return devices;
}

// Sum the squared densities of one group into a vector of the noise plot
void sum_group(Deck& deck, const std::string& name, const std::vector<std::string>& vectors) {
    deck.control("let " + name + " = 0 * onoise_spectrum");
    const std::size_t per_line = 6;
    for (std::size_t i = 0; i < vectors.size(); i += per_line) {
        std::string sum = "let " + name + " = " + name;
        for (std::size_t k = i; k < std::min(vectors.size(), i + per_line); ++k)
            sum += " + " + vectors[k] + "^2";
        deck.control(sum);
    }
}

// Noise into each held ring node from its n and p stacks apart. The .noise run keeps every
// device's own density, and since each node is held, the devices' currents into it are
// independent, so n and p transistors are summed in power apart.
std::vector<std::vector<model::CyclostationaryNoise>> ring_noise(const Setting& setting, const Lock& lock,
                                                                 const std::vector<BiasPoint>& points,
                                                                 const BiasPoint& mean, const JitterPlan& plan) {
    auto devices = ring_devices(setting);
    Deck deck(setting, "jitter_ring_noise");
    ring_parameters(deck, lock);
    deck.param("vline", mean.vline);
    deck.param("vfixed_n", mean.vfixed_n);
    deck.param("vfixed_p", mean.vfixed_p);
    deck.body("benches/jitter_ring_noise.sp");
    auto file = [&](std::size_t p, int node) {
        return "jitter_ring_noise_" + std::to_string(p) + "_" + ring_nodes[node] + ".txt";
    };
    for (std::size_t p = 0; p < points.size(); ++p) {
        deck.control("alter vhold_bias dc = " + number_text(points[p].vbias));
        for (int node = 0; node < 3; ++node)
            deck.control("alter vhold" + std::to_string(node + 1) + " dc = " + number_text(points[p].node[node]));
        for (int node = 0; node < 3; ++node) {
            deck.control("noise v(sense" + std::to_string(node + 1) + ") vhold1 dec " + std::to_string(plan.noise_per_decade) +
                         " 10k " + number_text(sweep_top) + " 1");
            deck.control("setplot previous");
            sum_group(deck, "stack_n", devices.n);
            sum_group(deck, "stack_p", devices.p);
            deck.control("wrdata " + file(p, node) + " onoise_spectrum stack_n stack_p");

            // Drop the plots, which hold every device's density and grew to 5 GB over 36 runs
            deck.control("destroy all");
        }
    }
    deck.run();

    auto hz = offsets();
    std::vector<std::vector<model::CyclostationaryNoise>> found(3, std::vector<model::CyclostationaryNoise>(2));
    for (std::size_t p = 0; p < points.size(); ++p)
        for (int node = 0; node < 3; ++node) {
            auto path = deck.path(file(p, node));
            auto table = Waveforms::read(path);
            Trace whole = spectrum(path);
            const Trace* stacks[] = {&table["stack_n"], &table["stack_p"]};
            for (const Trace* stack : stacks)
                check_trace(*stack, 10, path);

            // Check that the two groups hold the whole node current
            for (double at : {1e6, white_hz}) {
                double sum = model::resample(stacks[0]->time, stacks[0]->value, {at}).front() +
                             model::resample(stacks[1]->time, stacks[1]->value, {at}).front();
                double total = model::resample(whole.time, whole.value, {at}).front();
                if (!(std::fabs(sum - total) <= 0.01 * total))
                    throw MeasureError(text("the ring's n and p transistors carry %.1f%% of the noise", 100 * sum / total) +
                                       " into " + ring_nodes[node] + text(" at %.0f Hz", at) + " in " + path);
            }

            for (int stack = 0; stack < 2; ++stack) {
                auto& noise = found[node][stack];
                noise.phase.push_back(points[p].phase);
                noise.white.push_back(model::resample(stacks[stack]->time, stacks[stack]->value, {white_hz}).front());
                noise.total.push_back(model::resample(stacks[stack]->time, stacks[stack]->value, hz));
            }
        }
    return found;
}

// Current reference, V-to-I and the ring's bias diode: noise current into the held bias node.
// A second run holds the filtered reference node (vbo), which leaves the converter alone.

struct BiasNoise {
    Trace converter;   // with the reference and its filter
    Trace downstream;  // converter with vbo held
    Trace diode;
    Trace line;        // the ring's p sink and p diode into the held p line
    Trace fixed_n;     // open filtered lines, and their difference for the correlation
    Trace fixed_p;
    Trace fixed_difference;
    double left_over;  // DC current of the holders
};

BiasNoise bias_noise(const Setting& setting, const Lock& lock, double vbias, double vline) {
    auto deck_for = [&](const std::string& name) {
        Deck deck(setting, name);
        deck.param("vctrl_v", lock.vctrl);
        deck.param("vbias", vbias);
        deck.param("vline", vline);
        deck.body("benches/jitter_vi_noise.sp");
        deck.control("op");
        deck.control("let left_over = i(vhold_vi) + i(vhold_diode)");
        deck.control("let filtered = v(xvco_vi.vbo)");
        deck.control("print left_over filtered");
        return deck;
    };
    auto sense_node = [&](Deck& deck, const std::string& output, const std::string& file) {
        deck.control("noise " + output + " vhold_vi dec 10 10k " + number_text(sweep_top));
        deck.control("setplot previous");
        deck.control("wrdata " + file + " onoise_spectrum");
    };
    auto sense = [&](Deck& deck, const std::string& part, const std::string& file) {
        sense_node(deck, "v(sense_" + part + ")", file);
    };

    Deck whole = deck_for("jitter_vi_noise");
    sense(whole, "vi", "jitter_vi_noise_vi.txt");
    sense(whole, "diode", "jitter_vi_noise_diode.txt");
    sense(whole, "line", "jitter_vi_noise_line.txt");
    sense_node(whole, "v(vbnf)", "jitter_vi_noise_fixed_n.txt");
    sense_node(whole, "v(vbpf)", "jitter_vi_noise_fixed_p.txt");
    sense_node(whole, "v(vbnf,vbpf)", "jitter_vi_noise_fixed_difference.txt");
    auto values = measured(whole.run());
    BiasNoise noise;
    noise.left_over = measured(values, "left_over");
    noise.converter = spectrum(whole.path("jitter_vi_noise_vi.txt"));
    noise.diode = spectrum(whole.path("jitter_vi_noise_diode.txt"));
    noise.line = spectrum(whole.path("jitter_vi_noise_line.txt"));
    noise.fixed_n = spectrum(whole.path("jitter_vi_noise_fixed_n.txt"));
    noise.fixed_p = spectrum(whole.path("jitter_vi_noise_fixed_p.txt"));
    noise.fixed_difference = spectrum(whole.path("jitter_vi_noise_fixed_difference.txt"));

    Deck held = deck_for("jitter_vi_noise_held");
    held.line("vhold_filtered xvco_vi.vbo 0 dc " + number_text(measured(values, "filtered")));
    sense(held, "vi", "jitter_vi_noise_held.txt");
    held.run();
    noise.downstream = spectrum(held.path("jitter_vi_noise_held.txt"));
    return noise;
}

// Ring frequency with a current step into its bias node (extra) or p line (extra_p), or a
// voltage step on a filtered line (step_n, step_p), all in one ngspice process. The full plan
// takes each gain between -step and +step, the trimmed one between a shared unstepped run and
// +step.

struct RingGains {
    double bias;     // Hz/A
    double line;     // Hz/A
    double fixed_n;  // Hz/V
    double fixed_p;  // Hz/V
};

RingGains ring_gains(const Setting& setting, const Lock& lock, const JitterPlan& plan) {
    const std::pair<std::string, double> steps[] = {{"extra", gain_step}, {"extra_p", gain_step}, {"step_n", line_step}, {"step_p", line_step}};
    Deck deck(setting, "jitter_gains");
    ring_parameters(deck, lock);
    ring_steps(deck);
    deck.body("benches/jitter_ring.sp");
    deck.line(".save v(out)");

    // List the runs as a parameter index and a step sign, the unstepped run as index -1
    std::vector<std::pair<int, int>> runs;
    if (!plan.central_gains)
        runs.push_back({-1, 0});
    for (int i = 0; i < 4; ++i) {
        if (plan.central_gains)
            runs.push_back({i, -1});
        runs.push_back({i, 1});
    }
    auto file = [](std::size_t run) { return "jitter_gain_" + std::to_string(run) + ".txt"; };
    for (std::size_t run = 0; run < runs.size(); ++run) {
        for (int i = 0; i < 4; ++i)
            deck.control("alterparam " + steps[i].first + "=" +
                         number_text(i == runs[run].first ? runs[run].second * steps[i].second : 0));
        deck.control("reset");
        deck.control("tran 1p " + number_text(plan.gain_to) + " 0 " + number_text(1 / carrier_hz / 50));
        deck.control("wrdata " + file(run) + " v(out)");
    }
    deck.run();

    std::vector<double> hz;
    for (std::size_t run = 0; run < runs.size(); ++run) {
        auto table = Waveforms::read(deck.path(file(run)));
        auto edges = crossings(table["v(out)"], 0.5 * setting.corner.vdd, Edge::rising);
        hz.push_back(frequency(window(edges, plan.gain_from, plan.gain_to)));
    }
    double found[4];
    for (int i = 0; i < 4; ++i) {
        if (plan.central_gains)
            found[i] = (hz[2 * i + 1] - hz[2 * i]) / (2 * steps[i].second);
        else
            found[i] = (hz[i + 1] - hz[0]) / steps[i].second;
    }
    return {found[0], found[1], found[2], found[3]};
}

// Charge pump with both switches on, fed by the bias block (a) and by a noiseless copy (b)

struct PumpNoise {
    Trace with_bias;
    Trace alone;
    double icp;
};

PumpNoise pump_noise(const Setting& setting, const Lock& lock) {
    Deck deck(setting, "jitter_pump_noise");
    deck.param("vctrl_v", lock.vctrl);
    deck.body("benches/jitter_pump_noise.sp");
    deck.control("op");
    deck.control("let icp_now = i(vicp)");
    deck.control("print icp_now");
    deck.control("alter iicp dc = icp_now");
    deck.control("noise v(sense_a) vhold_a dec 10 10k " + number_text(sweep_top));
    deck.control("setplot previous");
    deck.control("wrdata jitter_pump_noise_a.txt onoise_spectrum");
    deck.control("noise v(sense_b) vhold_b dec 10 10k " + number_text(sweep_top));
    deck.control("setplot previous");
    deck.control("wrdata jitter_pump_noise_b.txt onoise_spectrum");
    PumpNoise noise;
    noise.icp = measured(measured(deck.run()), "icp_now");
    noise.with_bias = spectrum(deck.path("jitter_pump_noise_a.txt"));
    noise.alone = spectrum(deck.path("jitter_pump_noise_b.txt"));
    return noise;
}

// PFD input inverters and divider output inverters: noise voltage at the trip point over slew

struct EdgeNode {
    std::string name;
    std::string source;  // holds the inverter's input
    std::string input;   // node of that input
    std::string output;  // switching node
    Edge edge;           // edge of the output that matters
    double slew = 0;
    Trace density;
};

std::vector<EdgeNode> edge_nodes() {
    return {{"PFD reference input", "vtrip_ref", "ref", "xpfd.refb", Edge::falling, 0, {}},
            {"PFD feedback input", "vtrip_fb", "fb", "xpfd.fbb", Edge::falling, 0, {}},
            {"div2 output", "vtrip_half", "xdiv2.q", "half", Edge::rising, 0, {}},
            {"divn output", "vtrip_fdiv", "xdivn.slave", "fdiv", Edge::rising, 0, {}}};
}

std::vector<EdgeNode> edge_noise(const Setting& setting) {
    const double vdd = setting.corner.vdd, half = 0.5 * vdd;
    auto nodes = edge_nodes();

    // Slews from the detector and divider switching at 800 MHz
    Deck moving(setting, "jitter_edges");
    moving.body("benches/jitter_edges.sp");
    std::string saved;
    for (const auto& node : nodes)
        saved += " v(" + node.output + ")";
    moving.line(".save" + saved);
    moving.control("tran 2p 70n 0 5p");
    moving.control("wrdata jitter_edges.txt" + saved);
    auto table = run_table(moving, "jitter_edges");
    for (auto& node : nodes)
        node.slew = mean_slew(table["v(" + node.output + ")"], half, node.edge, 20e-9, 70e-9);

    // Trip points from slow ramps. A DC sweep needs gmin stepping at every point on the
    // divider's dynamic nodes and took minutes.
    Deck ramps(setting, "jitter_edges_trip");
    ramps.body("benches/jitter_edges_noise.sp");
    ramps.line(".options method=trap klu");
    saved.clear();
    for (const auto& node : nodes) {
        ramps.line(node.source + " " + node.input + " 0 pwl(0 " + number_text(trip_low * vdd) + " " + number_text(trip_ramp) + " " +
                   number_text(trip_high * vdd) + ")");
        saved += " v(" + node.input + ") v(" + node.output + ")";
    }
    ramps.line(".save" + saved);
    ramps.control("tran 10p " + number_text(trip_ramp) + " 0 100p");
    ramps.control("wrdata jitter_edges_trip.txt" + saved);
    table = run_table(ramps, "jitter_edges_trip");

    // Noise of each output with every input at its trip point
    Deck held(setting, "jitter_edges_noise");
    held.body("benches/jitter_edges_noise.sp");
    for (const auto& node : nodes) {
        auto found = crossings(table["v(" + node.output + ")"], half, Edge::falling);
        if (found.size() != 1)
            throw MeasureError("the " + node.name + " inverter crosses mid-rail " + std::to_string(found.size()) +
                               " times on its input ramp");
        double trip = value_at(table["v(" + node.input + ")"], found.front());
        held.line(node.source + " " + node.input + " 0 dc " + number_text(trip) + (&node == &nodes.front() ? " ac 1" : ""));
    }
    for (std::size_t i = 0; i < nodes.size(); ++i) {
        held.control("noise v(" + nodes[i].output + ") " + nodes.front().source + " dec 10 10k " + number_text(edge_sweep_top));
        held.control("setplot previous");
        held.control("wrdata jitter_edges_noise_" + std::to_string(i) + ".txt onoise_spectrum");
    }
    held.run();
    for (std::size_t i = 0; i < nodes.size(); ++i)
        nodes[i].density = spectrum(held.path("jitter_edges_noise_" + std::to_string(i) + ".txt"));
    return nodes;
}

// Runs behind the estimate

struct Measured {
    Lock lock;
    std::vector<double> hz;  // offsets of the table
    double reference_hz;
    double reset_pulse;
    double temp;  // C
    std::vector<model::RingNode> nodes;
    BiasPoint mean{};
    RingGains gains;
    BiasNoise bias;
    PumpNoise pump;
    std::vector<EdgeNode> edges;
};

Measured run_decks(const Setting& setting, const model::Parameters& parameters, const JitterPlan& plan) {
    const double vdd = setting.corner.vdd;
    const double cpu = child_cpu_minutes();
    double last = cpu;
    auto lap = [&](const std::string& what) {
        double now = child_cpu_minutes();
        progress(what + text(" took %.2f CPU minutes", now - last));
        last = now;
    };
    Measured measured;
    measured.lock = lock_at(parameters);
    measured.hz = offsets();
    measured.reference_hz = parameters.reference_hz;
    measured.reset_pulse = parameters.reset_pulse;
    measured.temp = setting.corner.temp;
    const Lock& lock = measured.lock;
    progress("jitter estimate from simulated sensitivities and .noise, band " + std::to_string(lock.band) +
             text(" at %.4f V,", lock.vctrl) + " " + std::to_string(plan.kicks) + " kicks a node" +
             text(" %.3f cycles apart,", plan.kick_spacing) + " " + std::to_string(plan.bias_points) + " bias points");

    // Run the reference and the kicks on n1 side by side, then n2 and n3
    Schedule schedule = kick_schedule(plan);
    auto kicked = [&](int node) {
        std::string name = node < 0 ? "jitter_isf_reference" : std::string("jitter_isf_") + ring_nodes[node];
        Deck deck = kick_deck(setting, lock, schedule, node, kick_charge, name);
        return run_table(deck, name);
    };
    auto reference_future = std::async(std::launch::async, kicked, -1);
    auto first_future = std::async(std::launch::async, kicked, 0);
    Reference reference{reference_future.get(), {}, {}, 0};
    Waveforms first = first_future.get();
    lap("reference and n1 kick runs");
    auto second_future = std::async(std::launch::async, kicked, 1);
    auto third_future = std::async(std::launch::async, kicked, 2);
    Waveforms second = second_future.get(), third = third_future.get();
    lap("n2 and n3 kick runs");

    // Take the bias points from one ring cycle before the first kick
    reference.output = crossings(reference.table["v(out)"], 0.5 * vdd, Edge::rising);
    reference.n1 = crossings(reference.table["v(xvco.n1)"], 0.5 * vdd, Edge::rising);
    reference.period = mean_period(window(reference.output, schedule.starts.front(), schedule.stop));
    progress(text("ring runs at %.2f MHz during the kicks", 1e-6 / reference.period));
    auto points = bias_points(reference, schedule.starts.front(), plan.bias_points);
    BiasPoint& mean = measured.mean;
    for (const auto& point : points) {
        mean.vbias += point.vbias / points.size();
        mean.vline += point.vline / points.size();
        mean.vfixed_n += point.vfixed_n / points.size();
        mean.vfixed_p += point.vfixed_p / points.size();
    }

    // Run the ring noise beside the gains, then the other blocks' noise
    auto noise_future = std::async(std::launch::async, [&] { return ring_noise(setting, lock, points, mean, plan); });
    measured.gains = ring_gains(setting, lock, plan);
    auto noise = noise_future.get();
    lap("ring noise and gain runs");
    auto bias_future = std::async(std::launch::async, [&] { return bias_noise(setting, lock, mean.vbias, mean.vline); });
    measured.pump = pump_noise(setting, lock);
    measured.edges = edge_noise(setting);
    measured.bias = bias_future.get();
    lap("bias, pump and edge noise runs");
    progress(text("jitter runs took %.2f CPU minutes", child_cpu_minutes() - cpu));

    // Pair each node's ISF with its stacks' noise
    const Waveforms* kicks[] = {&first, &second, &third};
    measured.nodes.resize(3);
    for (int node = 0; node < 3; ++node) {
        auto& ring_node = measured.nodes[node];
        ring_node.isf = isf_of(reference, *kicks[node], schedule, 0.5 * vdd, kick_charge);
        ring_node.stacks = noise[node];
        progress(std::string("ISF of ") + ring_nodes[node] + text(": peak %.3f ps/fC,", model::isf_peak(ring_node.isf) * 1e-3) +
                 text(" cycle mean %+.4f ps/fC", model::isf_mean(ring_node.isf) * 1e-3));
    }
    return measured;
}

// Sources, each as output phase noise in rad^2/Hz at the table's offsets

struct Source {
    std::string name;
    std::vector<double> density;
};

double jitter_of(const std::vector<double>& hz, const std::vector<double>& density) {
    return model::rms_jitter(hz, density, carrier_hz, band_low, band_high);
}

// Ring stages through the ISF, n and p stacks apart
std::vector<Source> ring_stack_sources(const Measured& measured) {
    const auto& hz = measured.hz;
    std::vector<Source> sources;
    std::vector<double> ring_white(hz.size(), 0);
    const char* const stack_names[] = {"ring_n_stacks", "ring_p_stacks"};
    for (int stack = 0; stack < 2; ++stack) {
        std::vector<model::RingNode> alone;
        for (const auto& node : measured.nodes)
            alone.push_back({node.isf, {node.stacks[stack]}});
        auto timing = model::ring_timing(alone, hz);
        Source ring{stack_names[stack], {}};
        std::vector<double> flicker;
        for (std::size_t j = 0; j < hz.size(); ++j) {
            double to_phase = std::pow(2 * pi * carrier_hz, 2) * model::vco_transfer(measured.lock.loop, hz[j]);
            ring.density.push_back(to_phase * (timing.white[j] + timing.flicker[j]));
            ring_white[j] += to_phase * timing.white[j];
            flicker.push_back(to_phase * timing.flicker[j]);
        }
        sources.push_back(ring);
        progress(std::string(stack_names[stack]) + text(": flicker alone %.3f ps rms", jitter_of(hz, flicker) * 1e12));
    }
    progress(text("ring white noise alone %.3f ps rms", jitter_of(hz, ring_white) * 1e12));
    return sources;
}

// Reference, V-to-I and the ring's bias diode through the gain to its bias current
std::vector<Source> bias_current_sources(const Measured& measured) {
    const auto& hz = measured.hz;
    const auto& bias = measured.bias;
    const double gain = measured.gains.bias;
    progress(text("ring gain to its bias current %.3f MHz/uA,", gain * 1e-12) + text(" bias node held at %.4f V", measured.mean.vbias) +
             text(" with %.3f uA left over", bias.left_over * 1e6));
    if (!(gain > 0))
        throw MeasureError("the ring does not speed up with its bias current");
    auto converter = model::resample(bias.converter.time, bias.converter.value, hz);
    auto downstream = model::resample(bias.downstream.time, bias.downstream.value, hz);
    auto diode = model::resample(bias.diode.time, bias.diode.value, hz);
    Source filtered{"vco_reference", {}}, after_filter{"vco_vi", {}}, bias_diode{"ring_bias_diode", {}};
    for (std::size_t j = 0; j < hz.size(); ++j) {
        double to_phase = gain * gain / (hz[j] * hz[j]) * model::vco_transfer(measured.lock.loop, hz[j]);
        filtered.density.push_back(to_phase * std::max(0.0, converter[j] - downstream[j]));
        after_filter.density.push_back(to_phase * downstream[j]);
        bias_diode.density.push_back(to_phase * diode[j]);
    }
    return {filtered, after_filter, bias_diode};
}

// Ring's p sink and p diode through the gain to a current into its p line
std::vector<Source> p_line_sources(const Measured& measured) {
    const auto& hz = measured.hz;
    const double line_gain = measured.gains.line;
    progress(text("ring gain to a current into its p line %.3f MHz/uA,", line_gain * 1e-12) +
             text(" p line held at %.4f V", measured.mean.vline));
    if (!(line_gain < 0))
        throw MeasureError("the ring does not slow down with a current into its p line");
    auto line = model::resample(measured.bias.line.time, measured.bias.line.value, hz);
    Source p_line{"ring_p_line", {}};
    for (std::size_t j = 0; j < hz.size(); ++j)
        p_line.density.push_back(line_gain * line_gain / (hz[j] * hz[j]) * model::vco_transfer(measured.lock.loop, hz[j]) * line[j]);
    return {p_line};
}

// Filtered lines through the ring's gain to each line. Both lines come from one offset
// current, so their cross spectrum is taken from the noise of their difference and each
// device in vco_vi is counted once.
std::vector<Source> fixed_line_sources(const Measured& measured) {
    const auto& hz = measured.hz;
    const auto& bias = measured.bias;
    const double fixed_n_gain = measured.gains.fixed_n, fixed_p_gain = measured.gains.fixed_p;
    progress(text("ring gain to its filtered n line %.1f MHz/V,", fixed_n_gain * 1e-6) +
             text(" to its filtered p line %.1f MHz/V,", fixed_p_gain * 1e-6) +
             text(" lines at %.4f V and", measured.mean.vfixed_n) + text(" %.4f V", measured.mean.vfixed_p));
    if (!(fixed_n_gain > 0) || !(fixed_p_gain < 0))
        throw MeasureError("the ring does not follow its filtered lines with the expected signs");
    auto fixed_n = model::resample(bias.fixed_n.time, bias.fixed_n.value, hz);
    auto fixed_p = model::resample(bias.fixed_p.time, bias.fixed_p.value, hz);
    auto fixed_difference = model::resample(bias.fixed_difference.time, bias.fixed_difference.value, hz);
    Source fixed_lines{"fixed_lines", {}};
    for (std::size_t j = 0; j < hz.size(); ++j) {
        double frequency_density = model::two_line_density(fixed_n_gain, fixed_n[j], fixed_p_gain, fixed_p[j], fixed_difference[j]);
        fixed_lines.density.push_back(frequency_density / (hz[j] * hz[j]) * model::vco_transfer(measured.lock.loop, hz[j]));
    }
    progress(text("filtered lines %.1f nV/rtHz (n) and", std::sqrt(model::resample(hz, fixed_n, {1e5}).front()) * 1e9) +
             text(" %.1f nV/rtHz (p) at 100 kHz", std::sqrt(model::resample(hz, fixed_p, {1e5}).front()) * 1e9));
    return {fixed_lines};
}

// Charge pump and the bias block's Icp. Their noise flows only while the reset pulse keeps
// both switches on.
std::vector<Source> pump_sources(const Measured& measured) {
    const auto& hz = measured.hz;
    const auto& pump = measured.pump;
    const auto& loop = measured.lock.loop;
    double duty = measured.reset_pulse * measured.reference_hz;
    progress(text("pump noise weighted by a %.4f duty cycle,", duty) + text(" icp %.2f uA at DC,", pump.icp * 1e6) +
             text(" %.2f uA in the loop", loop.icp * 1e6));
    auto alone = model::resample(pump.alone.time, pump.alone.value, hz);
    auto with_bias = model::resample(pump.with_bias.time, pump.with_bias.value, hz);
    double alone_white = model::resample(pump.alone.time, pump.alone.value, {white_hz}).front();
    double with_bias_white = model::resample(pump.with_bias.time, pump.with_bias.value, {white_hz}).front();
    Source pump_source{"charge_pump", {}}, bias_source{"bias_icp", {}};
    for (std::size_t j = 0; j < hz.size(); ++j) {
        double to_phase = std::pow(2 * pi / loop.icp, 2) * model::reference_transfer(loop, hz[j]);
        pump_source.density.push_back(to_phase * model::pulsed_density(alone[j], alone_white, duty));
        double added = std::max(0.0, with_bias[j] - alone[j]);
        double added_white = std::max(0.0, with_bias_white - alone_white);
        bias_source.density.push_back(to_phase * model::pulsed_density(added, std::min(added, added_white), duty));
    }
    return {pump_source, bias_source};
}

// R1 through the capacitor divider
std::vector<Source> resistor_sources(const Measured& measured) {
    const auto& hz = measured.hz;
    const auto& loop = measured.lock.loop;
    Source resistor{"r1", {}};
    for (std::size_t j = 0; j < hz.size(); ++j)
        resistor.density.push_back(std::pow(loop.kvco / hz[j], 2) * model::filter_resistor_density(loop, hz[j], measured.temp + 273.15) *
                                   model::vco_transfer(loop, hz[j]));
    return {resistor};
}

// Detector and divider edges as timing noise at the reference rate
std::vector<Source> edge_sources(const Measured& measured) {
    const auto& hz = measured.hz;
    const double reference_hz = measured.reference_hz;
    Source detector{"pfd_and_reference", std::vector<double>(hz.size(), 0)};
    Source dividers{"dividers", std::vector<double>(hz.size(), 0)};
    for (const auto& node : measured.edges) {
        auto timing_density = model::edge_timing_density(node.density.time, node.density.value, node.slew, reference_hz, hz);
        auto& source = node.name.rfind("PFD", 0) == 0 ? detector : dividers;
        for (std::size_t j = 0; j < hz.size(); ++j)
            source.density[j] += std::pow(2 * pi * reference_hz, 2) * timing_density[j] * model::reference_transfer(measured.lock.loop, hz[j]);
        progress(node.name + text(": slew %.2f V/ns,", node.slew * 1e-9) +
                 text(" %.1f nV/rtHz at 1 MHz", std::sqrt(model::resample(node.density.time, node.density.value, {1e6}).front()) * 1e9));
    }
    return {detector, dividers};
}

void write_table(const std::string& path, const std::vector<double>& hz, const std::vector<Source>& sources,
                 const std::vector<double>& total) {
    std::string table = "offset_hz";
    for (const auto& source : sources)
        table += "," + source.name;
    table += ",total\n";
    for (std::size_t j = 0; j < hz.size(); ++j) {
        table += text("%.6g", hz[j]);
        for (const auto& source : sources)
            table += source.density[j] > 0 ? text(",%.2f", model::phase_noise_dbc(source.density[j])) : ",";
        table += text(",%.2f\n", model::phase_noise_dbc(total[j]));
    }
    write_text(path, table);
}

}  // namespace

JitterPlan full_jitter_plan() { return {24, 4.618, 30e-9, 12, 10, 35e-9, 60e-9, true}; }

JitterEstimate estimate_jitter(const Setting& setting, const model::Parameters& parameters, const JitterPlan& plan) {
    Measured measured = run_decks(setting, parameters, plan);
    const auto& hz = measured.hz;

    // Add the sources in power
    using Sources = std::vector<Source> (*)(const Measured&);
    const Sources groups[] = {ring_stack_sources, bias_current_sources, p_line_sources, fixed_line_sources,
                              pump_sources, resistor_sources, edge_sources};
    JitterEstimate estimate;
    std::vector<Source> sources;
    std::vector<double> total(hz.size(), 0);
    for (Sources group : groups)
        for (auto& source : group(measured)) {
            for (std::size_t j = 0; j < hz.size(); ++j)
                total[j] += source.density[j];
            double seconds = jitter_of(hz, source.density);
            estimate.sources.push_back({source.name, seconds});
            progress("source " + source.name + text(": %.3f ps rms", seconds * 1e12));
            sources.push_back(std::move(source));
        }

    // Integrate the total
    estimate.seconds = jitter_of(hz, total);
    if (!(estimate.seconds > 0))
        throw MeasureError("the jitter estimate came out as zero");
    progress(text("phase noise at 1 MHz %.1f dBc/Hz", model::phase_noise_dbc(model::resample(hz, total, {1e6}).front())));
    std::string path = setting.folder + "/phase_noise.csv";
    write_table(path, hz, sources, total);
    progress("phase noise by source in " + path);
    return estimate;
}

}  // namespace weylock
