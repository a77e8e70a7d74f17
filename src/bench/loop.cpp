// Closed-loop bench on transistors

#include "benches.hpp"
#include "edges.hpp"
#include "phase.hpp"
#include "spice.hpp"
#include "spur.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <sys/times.h>
#include <unistd.h>
#include <vector>

namespace weylock {

namespace {

const std::vector<std::string> loop_cells{"pfd", "charge_pump", "loop_filter", "vco", "div2", "divn", "bias", "outbuf",
                                          "mon_dac", "mon_cell", "mon_bias", "mon_mux", "mon_latch", "mon_ctrl", "mon_s2d", "mon_d2s", "prescaler"};

constexpr double reference_hz = 50e6;
constexpr double reference_period = 1 / reference_hz;
constexpr double target_hz = 16 * reference_hz;
constexpr double start_error = 1e-9;    // feedback late at the first enabled reference edge
constexpr double settle_band = 5e-12;
constexpr double lock_window = 1e-6;
constexpr double run_length = 5e-6;     // after the PFD is enabled
constexpr double open_loop = 200e-9;    // timing run with the PFD held in reset
constexpr double frequency_tolerance = 1e-4;

struct Fit {
    int band = 0;
    double volts = 0;
    double slope = 0;  // Hz per volt at the preset
};

// Pick the band whose middle lies nearest 800 MHz, then the control voltage for it
Fit fit_oscillator(const Setting& setting) {
    const double vdd = setting.corner.vdd;
    const double points[3] = {0.25 * vdd, 0.5 * vdd, 0.75 * vdd};

    std::vector<std::pair<int, double>> middles;
    for (int band = 0; band < 8; ++band)
        middles.push_back({band, points[1]});
    auto middle = oscillator_sweep(setting, middles, "loop_bands");
    Fit fit;
    for (int band = 1; band < 8; ++band)
        if (std::fabs(middle[band] - target_hz) < std::fabs(middle[fit.band] - target_hz))
            fit.band = band;
    progress("band " + std::to_string(fit.band) + text(" runs at %.1f MHz mid-window", middle[fit.band] / 1e6));

    // Quadratic through the window's ends and middle
    auto ends = oscillator_sweep(setting, {{fit.band, points[0]}, {fit.band, points[2]}}, "loop_ends");
    double f[3] = {ends[0], middle[fit.band], ends[1]};
    if (!(target_hz > f[0] && target_hz < f[2]))
        throw MeasureError(text("the chosen band does not hold 800 MHz: it spans %.1f MHz", f[0] / 1e6) +
                           text(" to %.1f MHz", f[2] / 1e6));
    double volts = points[1];
    for (int step = 0; step < 40; ++step) {
        double x = volts;
        double value = 0, slope = 0;
        for (int i = 0; i < 3; ++i) {
            double term = f[i], derivative = 0;
            for (int j = 0; j < 3; ++j)
                if (j != i) {
                    derivative = derivative * (x - points[j]) / (points[i] - points[j]) + term / (points[i] - points[j]);
                    term *= (x - points[j]) / (points[i] - points[j]);
                }
            value += term;
            slope += derivative;
        }
        volts = std::clamp(volts - (value - target_hz) / slope, points[0], points[2]);
        fit.slope = slope;
    }
    fit.volts = volts;
    progress(text("vctrl preset %.4f V", volts) + text(", gain %.0f MHz/V", fit.slope / 1e6));
    return fit;
}

struct OpenLoop {
    std::vector<double> reference;  // at the PFD's reference pin
    std::vector<double> feedback;
    double output_hz = 0;
};

Deck loop_deck(const Setting& setting, const std::string& name, const Fit& fit, double vctrl, double ref_delay,
               double pfd_on) {
    Deck deck(setting, name);
    deck.include("circuits/monitor.spice");
    deck.include("circuits/weylock.spice");
    deck.body("benches/loop.sp");
    deck.param("b0", fit.band & 1);
    deck.param("b1", (fit.band >> 1) & 1);
    deck.param("b2", (fit.band >> 2) & 1);
    deck.param("vctrl0", vctrl);
    deck.param("ref_delay", ref_delay);
    deck.param("pfd_on", pfd_on);
    return deck;
}

OpenLoop open_loop_run(const Setting& setting, const Fit& fit, double vctrl, const std::string& name) {
    Deck deck = loop_deck(setting, name, fit, vctrl, 10e-9, 1.0);
    deck.control("tran 5p " + std::to_string(open_loop * 1e9) + "n 0 20p");
    deck.control("wrdata " + name + ".txt v(ref) v(fdiv) v(clk_out) v(xpll.vctrl)");
    deck.run();
    auto table = Waveforms::read(deck.path(name + ".txt"));
    double half = 0.5 * setting.corner.vdd;

    // The run must start from the preset, which a failed operating point would have lost
    double start = table["v(xpll.vctrl)"].value.front();
    if (std::fabs(start - vctrl) > 0.01)
        throw MeasureError(text("vctrl starts at %.4f V", start) + text(" instead of the preset %.4f V", vctrl));
    OpenLoop result;
    result.reference = crossings(table["v(ref)"], half, Edge::rising);
    result.feedback = crossings(table["v(fdiv)"], half, Edge::rising);
    auto output = crossings(table["v(clk_out)"], half, Edge::rising);
    result.output_hz = frequency(window(output, 0.4 * open_loop, open_loop));
    return result;
}

}  // namespace

void loop_bench(const std::string& corner) { loop_bench(corner, false); }

void loop_bench(const std::string& corner, bool whole) {
    Setting setting = setting_for("loop", loop_cells, corner);

    // The whole transistor deck takes about an hour a corner, so corners other than tt are run
    // in the split form, which is not built yet. A run by hand can still ask for the whole deck.
    if (setting.corner.name != "tt" && !whole) {
        progress("the whole transistor loop at " + setting.corner.name +
                 " projects past 30 minutes, and its split form is not built yet");
        throw MeasureError("no split-form loop run at " + setting.corner.name);
    }
    const double half = 0.5 * setting.corner.vdd;
    progress("loop bench at " + setting.corner.name);

    // Band and preset from the oscillator's own runs
    Fit fit = fit_oscillator(setting);

    // Open-loop timing, with one correction of the preset
    OpenLoop open = open_loop_run(setting, fit, fit.volts, "loop_open");
    progress(text("open loop at %.2f MHz", open.output_hz / 1e6));
    double vctrl = fit.volts;
    if (std::fabs(open.output_hz / target_hz - 1) > 2e-3) {
        vctrl += (target_hz - open.output_hz) / fit.slope;
        open = open_loop_run(setting, fit, vctrl, "loop_open2");
        progress(text("preset moved to %.4f V,", vctrl) + text(" open loop at %.2f MHz", open.output_hz / 1e6));
    }

    // Place a reference edge 1 ns ahead of a feedback edge near the end of the open-loop run
    auto target = std::lower_bound(open.feedback.begin(), open.feedback.end(), 0.6 * open_loop);
    if (target == open.feedback.end() || open.reference.empty())
        throw MeasureError("the open-loop run gave no feedback edge to start from");
    double driver_delay = open.reference.front() - 10e-9;
    double first_edge = *target - start_error;
    double ref_delay = std::fmod(first_edge - driver_delay, reference_period);
    double pfd_on = first_edge - 0.5 * reference_period;
    progress(text("reference driver delay %.1f ps", driver_delay * 1e12));

    // Closed loop
    Deck deck = loop_deck(setting, "loop", fit, vctrl, ref_delay, pfd_on);
    double stop = pfd_on + run_length;
    deck.control("tran 5p " + std::to_string(stop * 1e9) + "n 0 20p");
    deck.control("wrdata loop.txt v(ref) v(fdiv) v(clk_out) v(xpll.vctrl) i(vip)");
    deck.run();
    auto table = Waveforms::read(deck.path("loop.txt"));

    // Phase error at the PFD inputs
    auto reference = window(crossings(table["v(ref)"], half, Edge::rising), pfd_on, stop);
    auto feedback = crossings(table["v(fdiv)"], half, Edge::rising);
    auto record = phase_errors(reference, feedback);
    if (record.samples.empty())
        throw MeasureError("no phase sample after the PFD was enabled");
    progress(text("first phase error %.1f ps", record.samples.front().error * 1e12));
    // Keep the phase error and control voltage of each reference cycle for the datasheet
    {
        std::string trace = "time_us,phase_error_ps,vctrl_v\n";
        for (const auto& sample : record.samples) {
            char row[96];
            std::snprintf(row, sizeof row, "%.6f,%.3f,%.5f\n", (sample.time - pfd_on) * 1e6, sample.error * 1e12,
                          average(table["v(xpll.vctrl)"], sample.time - 1e-9, sample.time));
            trace += row;
        }
        write_text(deck.path("phase_error.csv"), trace);
    }
    Settling settled = settling(record, settle_band, lock_window);
    double end = record.samples.back().time;
    double in_lock = end - settled.time;
    progress(text("settled within 5 ps at %.3f us", (settled.time - pfd_on) * 1e6) +
             text(", then %.3f us in lock", in_lock * 1e6));

    // Output frequency over the lock window
    auto output = window(crossings(table["v(clk_out)"], half, Edge::rising), end - lock_window, end);
    double output_hz = frequency(output);
    progress(text("output %.4f MHz", output_hz / 1e6));
    bool locked = settled.settled && in_lock >= lock_window && std::fabs(output_hz / target_hz - 1) < frequency_tolerance;

    // A static phase error and a spur exist only in lock, so an unlocked run gives neither
    figure("locked", locked ? 1 : 0);
    if (locked) {
        figure("phase_error_ps", std::fabs(settled.final_error) * 1e12);
        progress(text("signed static phase error %.2f ps (positive: feedback late)", settled.final_error * 1e12));
        figure("spur_dbc", reference_spur_dbc(output, reference_hz));
    } else {
        progress("not locked, so no static phase error or spur is given");
    }

    // Power of the IP over the lock window; the supply source's current flows in at its positive node
    double current = -average(table["i(vip)"], end - lock_window, end);
    figure("power_mw", current * setting.corner.vdd * 1e3);

    struct tms used;
    times(&used);
    double cpu = double(used.tms_utime + used.tms_stime + used.tms_cutime + used.tms_cstime) / sysconf(_SC_CLK_TCK);
    progress(text("CPU time of the bench and its ngspice runs %.1f min", cpu / 60));
}

}  // namespace weylock
