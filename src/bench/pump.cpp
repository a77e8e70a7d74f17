// Pump bench: lock point of the PFD and charge pump across the control window

#include "benches.hpp"
#include "edges.hpp"
#include "loop_gain.hpp"
#include "phase.hpp"
#include "settling.hpp"
#include "spice.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace weylock {

namespace {

const std::vector<std::string> pump_cells{"pfd", "charge_pump", "loop_filter", "bias"};

constexpr double period = 20e-9;
constexpr double first_edge = 5e-9;
constexpr double offset = 20e-12;     // feedback early, then late, by this much

// One cycle of each direction is measured after one to settle. The charge a cycle still creeps by
// about 1% a cycle, which moves the lock point by under 1 ps against four measured after two.
constexpr int cycles_each = 2;
constexpr int skipped = 1;
constexpr double c1_nominal = 32.06e-12;
constexpr double c2_nominal = 1.598e-12;

struct Point {
    const char* name;
    int copy;
};

// Hold from discharged filters: the logic's first count 2 us after hold, then 50 cycles after
// a preset change
constexpr double hold_at = 100e-9;
constexpr double first_count = hold_at + 2e-6;
constexpr double change_at = first_count + 20e-9;
constexpr double after_change = change_at + 1e-6;

struct HoldCopy {
    const char* copy;
    const char* first;   // preset held from the discharged filter
    const char* second;  // preset after the change
};

std::string preset_net(const char* preset, const char* copy) {
    const std::string presets[] = {"low", "middle", "high"};
    for (int i = 0; i < 3; ++i)
        if (presets[i] == preset)
            return "v(vpre" + std::to_string(i) + "_" + copy + ")";
    throw MeasureError(std::string("no preset named ") + preset);
}

// Largest distance of vctrl from its preset at the first count and after a preset change
double hold_run(const Setting& setting) {
    Deck deck(setting, "hold");
    deck.param("hold_at", hold_at);
    deck.param("change_at", change_at);
    deck.body("benches/hold.sp");
    deck.control("tran 1n " + number_text((after_change + 30e-9) * 1e6) + "u 0 5n");
    deck.control("wrdata hold.txt v(vctrl_low) v(vctrl_mid) v(vctrl_high) v(vpre0_low) v(vpre2_low) v(vpre0_mid) "
                 "v(vpre1_mid) v(vpre0_high) v(vpre2_high)");
    double cpu = child_cpu_minutes();
    deck.run();
    progress(text("hold run took %.2f CPU minutes", child_cpu_minutes() - cpu));
    auto table = Waveforms::read(deck.path("hold.txt"));

    const HoldCopy copies[] = {{"low", "low", "high"}, {"mid", "middle", "low"}, {"high", "high", "low"}};
    double worst = 0;
    for (const auto& copy : copies) {
        const auto& vctrl = table["v(vctrl_" + std::string(copy.copy) + ")"];
        double held = largest_gap(vctrl, table[preset_net(copy.first, copy.copy)], {first_count});
        double moved = largest_gap(vctrl, table[preset_net(copy.second, copy.copy)], {after_change});
        worst = std::max({worst, held, moved});
        progress(std::string("hold at the ") + copy.first + " preset" + text(": %.2f mV off 2 us after hold", held * 1e3) +
                 ", then " + text("%.2f mV off 1 us after the step to the ", moved * 1e3) + copy.second + " preset");
    }
    return worst;
}

// Copy of the charge pump whose hold and replica amplifiers take their feedback gates from two
// new ports, hold_gate and replica_gate, beside hfb and dummy brought out as ports
std::string probe_pump(const std::string& netlist) {
    const std::map<std::string, std::pair<std::string, std::string>> cut{{"xmhn2", {"hfb", "hold_gate"}},
                                                                         {"xmhp2", {"hfb", "hold_gate"}},
                                                                         {"xman2", {"dummy", "replica_gate"}},
                                                                         {"xmap2", {"dummy", "replica_gate"}}};
    std::istringstream lines(netlist);
    std::ostringstream copy;
    std::vector<std::string> found;
    bool inside = false, header = false, ended = false;
    for (std::string line; std::getline(lines, line);) {
        std::istringstream words(line);
        std::vector<std::string> fields;
        for (std::string word; words >> word;)
            fields.push_back(word);

        // Find the subcircuit and add the ports after its header
        if (!inside) {
            if (fields.size() > 1 && fields[0] == ".subckt" && fields[1] == "charge_pump") {
                inside = header = true;
                copy << ".subckt charge_pump_probe";
                for (std::size_t i = 2; i < fields.size(); ++i)
                    copy << " " << fields[i];
                copy << "\n";
            }
            continue;
        }
        if (header && !(fields.size() > 0 && fields[0][0] == '+')) {
            copy << "+ hfb hold_gate dummy replica_gate\n";
            header = false;
        }
        if (!fields.empty() && fields[0] == ".ends") {
            copy << ".ends charge_pump_probe\n";
            ended = true;
            break;
        }

        // Move the feedback gates
        auto target = fields.empty() ? cut.end() : cut.find(fields[0]);
        if (target != cut.end()) {
            if (fields.size() < 5 || fields[2] != target->second.first)
                throw MeasureError("the charge pump's " + fields[0] + " no longer has its gate on " + target->second.first);
            fields[2] = target->second.second;
            found.push_back(fields[0]);
            for (std::size_t i = 0; i < fields.size(); ++i)
                copy << (i ? " " : "") << fields[i];
            copy << "\n";
            continue;
        }
        copy << line << "\n";
    }
    if (!ended)
        throw MeasureError("the netlist holds no whole charge_pump subcircuit");
    std::sort(found.begin(), found.end());
    if (std::adjacent_find(found.begin(), found.end()) != found.end() || found.size() != cut.size())
        throw MeasureError("the charge pump's four feedback devices were not each found once");
    return copy.str();
}

// Smallest phase margin of the hold loop and of the replica loop at each preset, from the
// voltage and current runs of a Tian probe
double amplifier_margin(const Setting& setting) {
    struct Probe {
        std::string copy;
        std::string driving;
        std::string label;
    };
    const char* presets[] = {"low", "middle", "high"};
    std::vector<Probe> probes;
    for (int preset = 0; preset < 3; ++preset) {
        std::string number = std::to_string(preset);
        std::string at = std::string(" at the ") + presets[preset] + " preset";
        probes.push_back({"hold" + number, "hfb_hold" + number, "hold loop" + at});
        probes.push_back({"replica" + number, "dummy_replica" + number, "replica loop with hold low" + at});
        probes.push_back({"held" + number, "dummy_held" + number, "replica loop with hold high" + at});
    }

    Deck deck(setting, "hold_loop");
    deck.line(probe_pump(read_text(setting.netlist)));
    deck.body("benches/hold_loop.sp");
    const std::string sweep = "ac dec 20 1k 1g";
    std::string voltages, currents;
    for (const auto& probe : probes) {
        voltages += " v(" + probe.driving + ") v(gate_" + probe.copy + ")";
        currents += " i(vprobe_" + probe.copy + ")";
    }
    deck.control(sweep);
    deck.control("wrdata hold_loop_voltage.txt" + voltages);
    for (const auto& probe : probes) {
        deck.control("alter @vprobe_" + probe.copy + "[acmag]=0");
        deck.control("alter @iprobe_" + probe.copy + "[acmag]=1");
    }
    deck.control(sweep);
    deck.control("wrdata hold_loop_current.txt" + currents);
    double cpu = child_cpu_minutes();
    deck.run();
    progress(text("hold loop runs took %.2f CPU minutes", child_cpu_minutes() - cpu));

    auto voltage = AcTable::read(deck.path("hold_loop_voltage.txt"));
    auto current = AcTable::read(deck.path("hold_loop_current.txt"));
    if (voltage.frequency() != current.frequency())
        throw MeasureError("the voltage and current runs of the hold loop deck have different frequencies");
    double worst = 0;
    for (std::size_t i = 0; i < probes.size(); ++i) {
        const auto& probe = probes[i];
        auto loop = tian_loop_gain(voltage.frequency(), voltage["v(" + probe.driving + ")"],
                                   voltage["v(gate_" + probe.copy + ")"], current["i(vprobe_" + probe.copy + ")"]);
        auto margin = phase_margin(loop);
        worst = i == 0 ? margin.degrees : std::min(worst, margin.degrees);
        progress(probe.label + text(": crossover %.2f MHz", margin.crossover_hz * 1e-6) +
                 text(", phase margin %.1f degrees", margin.degrees) +
                 (margin.crossings > 1 ? text(", worst of %.0f crossings", margin.crossings) : ""));
    }
    return worst;
}

}  // namespace

// Feedback source: falls (so the driven clock rises) at each edge time, early by offset for
// cycles_each cycles and then late by offset for as many
std::string feedback_source(double vdd, double first_edge, double period, double offset, int cycles_each) {
    std::ostringstream pwl;
    pwl.precision(12);
    pwl << "vfb_src fb_src 0 pwl(0 " << vdd;
    for (int k = 0; k < 2 * cycles_each; ++k) {
        double edge = first_edge + k * period + (k < cycles_each ? -offset : offset);
        pwl << " " << edge << " " << vdd << " " << edge + 100e-12 << " 0";
        pwl << " " << edge + 0.5 * period - 100e-12 << " 0 " << edge + 0.5 * period << " " << vdd;
    }
    pwl << ")";
    return pwl.str();
}

void pump_bench(const std::string& corner) {
    Setting setting = setting_for("pump", pump_cells, corner);
    const double vdd = setting.corner.vdd;
    const char* seed = std::getenv("SIGNOFF_SEED");
    const bool sample = seed && *seed;
    progress("pump bench at " + setting.corner.name + (sample ? std::string(", mismatch sample of seed ") + seed : ""));
    double cpu = child_cpu_minutes();

    Deck deck(setting, "pump");
    deck.body("benches/pump.sp");
    deck.line(feedback_source(vdd, first_edge, period, offset, cycles_each));
    double stop = first_edge + 2 * cycles_each * period;
    deck.control("tran 5p " + std::to_string(stop * 1e9) + "n 0 100p");
    std::string vectors;
    for (int copy = 1; copy <= 5; ++copy) {
        std::string number = std::to_string(copy);
        vectors += " v(vctrl" + number + ") v(xfilter" + number + ".zero) v(up" + number + ") v(dn" + number + ")";
    }
    deck.control("wrdata pump.txt" + vectors);
    deck.run();
    auto table = Waveforms::read(deck.path("pump.txt"));

    // Net charge a cycle, from the filter's voltages with its nominal capacitors. A common
    // scale error of the capacitors does not move the zero crossing.
    const Point points[] = {{"0.25 vdd", 1}, {"0.5 vdd", 2}, {"0.75 vdd", 3}, {"0.6 V", 4}, {"0.8 V", 5}};
    std::vector<double> offsets;
    for (const auto& point : points) {
        const auto& top = table["v(vctrl" + std::to_string(point.copy) + ")"];
        const auto& zero = table["v(xfilter" + std::to_string(point.copy) + ".zero)"];
        auto charge = [&](double time) {
            return c1_nominal * average(zero, time - 1e-9, time) + c2_nominal * average(top, time - 1e-9, time);
        };
        auto per_cycle = [&](int first, int last) {
            double start = first_edge + first * period - 0.25 * period;
            double end = first_edge + last * period - 0.25 * period;
            return (charge(end) - charge(start)) / (last - first);
        };
        double early = per_cycle(skipped, cycles_each);
        double late = per_cycle(cycles_each + skipped, 2 * cycles_each);

        // A working pump gives about Icp for each second of offset
        auto point_result = lock_point(early, late, offset);
        double slope = point_result.gain;
        if (!(slope > 5e-6 && slope < 50e-6))
            throw MeasureError("the net charge does not follow the phase offset at " + std::string(point.name) +
                               ": " + std::to_string(slope * 1e6) + " uA");
        double zero_at = point_result.offset;
        offsets.push_back(zero_at);
        char line[160];
        std::snprintf(line, sizeof line, "%s: pump gain %.2f uA, lock point %+.1f ps (feedback late is positive)",
                      point.name, slope * 1e6, zero_at * 1e12);
        progress(line);
    }

    // Reset pulse: the shorter of up and down in each half, at every point
    auto widths = [&](const std::string& name, int first, int last) {
        const auto& trace = table[name];
        double from = first_edge + first * period - 0.25 * period, to = first_edge + last * period - 0.25 * period;
        auto found = pulse_widths(window(crossings(trace, 0.5 * vdd, Edge::rising), from, to),
                                  window(crossings(trace, 0.5 * vdd, Edge::falling), from, to + 0.5 * period));
        double sum = 0;
        for (double width : found)
            sum += width;
        return sum / found.size();
    };
    std::vector<double> resets;
    for (const auto& point : points) {
        std::string number = std::to_string(point.copy);
        double early = std::min(widths("v(up" + number + ")", skipped, cycles_each),
                                widths("v(dn" + number + ")", skipped, cycles_each));
        double late = std::min(widths("v(up" + number + ")", cycles_each + skipped, 2 * cycles_each),
                               widths("v(dn" + number + ")", cycles_each + skipped, 2 * cycles_each));
        resets.push_back(early);
        resets.push_back(late);
        char line[160];
        std::snprintf(line, sizeof line, "%s: PFD reset pulse %.0f ps with feedback early, %.0f ps late", point.name,
                      early * 1e12, late * 1e12);
        progress(line);
    }

    progress(text("lock-point run took %.2f CPU minutes", child_cpu_minutes() - cpu));
    figure("phase_offset_ps", worst_magnitude(offsets) * 1e12);
    figure("reset_pulse_ps", *std::min_element(resets.begin(), resets.end()) * 1e12);
    figure("reset_pulse_ps", *std::max_element(resets.begin(), resets.end()) * 1e12);

    // A mismatch sample is judged on its lock point alone, so the hold runs are left to the corners
    if (sample) {
        progress("hold runs left out of the mismatch sample");
        progress(text("pump bench took %.2f CPU minutes", child_cpu_minutes() - cpu));
        return;
    }
    double hold_error = hold_run(setting);
    double hold_margin = amplifier_margin(setting);
    figure("hold_error_mv", hold_error * 1e3);
    figure("hold_margin_deg", hold_margin);
    progress(text("pump bench took %.2f CPU minutes", child_cpu_minutes() - cpu));
}

}  // namespace weylock
