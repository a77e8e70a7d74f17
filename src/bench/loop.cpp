// Closed-loop bench on transistors

#include "loop.hpp"

#include "benches.hpp"
#include "block_fits.hpp"
#include "blocks.hpp"
#include "curve.hpp"
#include "edges.hpp"
#include "loop_model.hpp"
#include "phase.hpp"
#include "power.hpp"
#include "spice.hpp"
#include "spur.hpp"
#include "step_compare.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <filesystem>
#include <future>
#include <sys/resource.h>
#include <vector>

namespace weylock {

// Every leaf in circuits/ for a run by hand. The deck includes the two levels above them.
std::vector<std::string> loop_cells() {
    std::vector<std::string> cells;
    for (const auto& entry : std::filesystem::directory_iterator("circuits")) {
        std::string stem = entry.path().stem().string();
        if (entry.path().extension() == ".spice" && stem != "monitor" && stem != "weylock")
            cells.push_back(stem);
    }
    std::sort(cells.begin(), cells.end());
    return cells;
}

namespace {

constexpr double reference_hz = 50e6;
constexpr double reference_period = 1 / reference_hz;
constexpr int divide_by = 16;
constexpr double target_hz = divide_by * reference_hz;
constexpr double start_error = 1e-9;      // feedback late at the first enabled reference edge
constexpr double settle_band = 5e-12;
constexpr double lock_window = 1e-6;
constexpr double run_length = 5e-6;       // after the PFD is enabled, when the model gives no shorter run
// The settling run lasts the model's settling time, this margin and the lock window. A run
// that ends before its figures are decided is repeated at run_length. A margin of 0.3 us moved
// the whole deck's start enough at ss for its half-difference to end past zero by more than its
// last error before.
constexpr double settle_margin = 0.6e-6;
// The whole deck settled at 4.07 us at ss, which left 0.92 us of the 1 us lock window in a 5 us run
constexpr double whole_run_length = 7e-6;
constexpr double open_loop = 200e-9;      // timing run of the whole deck with the PFD held in reset
constexpr double frequency_tolerance = 1e-4;
constexpr double step_offset = 100e-12;   // feedback moved late and early in the ten-cycle runs
constexpr int step_cycles = 10;
// The ring settles within 25 ns of its enable, and the half-difference removes what is left
constexpr double step_open_loop = 55e-9;
constexpr double step_start = 30e-9;      // earliest feedback edge that a ten-cycle run starts on
constexpr double state_lead = 1e-9;       // open-loop state taken this far ahead of the PFD enable
constexpr double driver_guess = 140e-12;  // reference source start to the PFD pin, before one is measured
constexpr double stage_guess = 120e-12;   // behavioural fdiv output stage
const std::string transient = "tran 5p %.4fn 0 20p";
constexpr double locked_length = 2e-6;   // whole deck in lock, after the PFD enable

}  // namespace

std::string run_for(double stop) { return text(transient.c_str(), stop * 1e9); }

std::string run_for(double stop, const std::string& max_step) {
    return max_step.empty() ? run_for(stop) : text("tran 5p %.4fn 0 ", stop * 1e9) + max_step;
}

// Measure every band mid-window, then the band nearest 800 MHz on the two points either side of
// the middle, and on the rest of the nine points across the window only if those miss 800 MHz
BandCurve fit_band(const Setting& setting) {
    const double vdd = setting.corner.vdd;
    std::vector<std::pair<int, double>> middles;
    for (int band = 0; band < 8; ++band)
        middles.push_back({band, 0.5 * vdd});
    auto middle = oscillator_sweep(setting, middles, "loop_bands");

    BandCurve curve;
    for (int band = 1; band < 8; ++band)
        if (std::fabs(middle[band] - target_hz) < std::fabs(middle[curve.band] - target_hz))
            curve.band = band;
    progress("band " + std::to_string(curve.band) + text(" runs at %.1f MHz mid-window", middle[curve.band] / 1e6));

    // Sweep the chosen band at the given points of the nine
    std::vector<std::pair<double, double>> points{{0.5 * vdd, middle[curve.band]}};
    auto sweep = [&](const std::vector<int>& indices, const std::string& name) {
        std::vector<std::pair<int, double>> runs;
        for (int point : indices)
            runs.push_back({curve.band, vdd * (0.25 + 0.0625 * point)});
        auto found = oscillator_sweep(setting, runs, name);
        for (std::size_t i = 0; i < runs.size(); ++i)
            points.push_back({runs[i].second, found[i]});
        std::sort(points.begin(), points.end());
    };
    sweep({3, 5}, "loop_curve");
    if (!(target_hz > points.front().second && target_hz < points.back().second)) {
        progress("the points next to the middle miss 800 MHz, so the band is swept across the window");
        sweep({0, 1, 2, 6, 7, 8}, "loop_curve_wide");
    }

    for (const auto& [volts, hertz] : points) {
        curve.volts.push_back(volts);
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

namespace {

// Band that holds 800 MHz nearest mid-window in the block runs, with the model's own curve
// sampled every 10 mV so that the behavioural oscillator follows it
BandCurve curve_from(const model::Parameters& parameters) {
    BandCurve curve;
    curve.band = model::central_band(parameters, divide_by);

    const auto& table = parameters.bands[curve.band];
    double low = table.vctrl.front(), high = table.vctrl.back();
    int points = std::max(2, int(std::ceil((high - low) / 0.01)) + 1);
    for (int i = 0; i < points; ++i) {
        double volts = low + (high - low) * i / (points - 1);
        curve.volts.push_back(volts);
        curve.hertz.push_back(model::band_frequency(table, volts));
    }
    for (std::size_t i = 1; i < curve.hertz.size(); ++i)
        if (!(curve.hertz[i] > curve.hertz[i - 1]))
            throw MeasureError(text("band frequency does not rise with vctrl near %.3f V", curve.volts[i]));
    progress("band " + std::to_string(curve.band) + text(" holds 800 MHz over %.0f measured points", double(table.vctrl.size())) +
             text(" from %.3f V", low) + text(" to %.3f V", high));
    return curve;
}

// Segment of the curve that holds hz
std::size_t segment_holding(const BandCurve& curve, double hz) {
    for (std::size_t i = 1; i < curve.hertz.size(); ++i)
        if (hz <= curve.hertz[i])
            return i;
    return curve.hertz.size() - 1;
}

}  // namespace

double preset_for(const BandCurve& curve, double hz) {
    std::size_t i = segment_holding(curve, hz);
    return curve.volts[i - 1] + (hz - curve.hertz[i - 1]) * (curve.volts[i] - curve.volts[i - 1]) /
                                    (curve.hertz[i] - curve.hertz[i - 1]);
}

double gain_at(const BandCurve& curve, double hz) {
    std::size_t i = segment_holding(curve, hz);
    return (curve.hertz[i] - curve.hertz[i - 1]) / (curve.volts[i] - curve.volts[i - 1]);
}

namespace {

// Block runs of the split loop

// The loop reads one band, so only the band that the model would pick is swept near its lock
// point. The others keep the window's two ends, which place them and pass the model's checks.
// The grid and fits are those of the model bench's block runs. The runs keep the 18 ns with
// which the loop's recorded figures were taken, where the model bench's now last 13 ns.
constexpr double end_shares[] = {0.25, 0.75};
constexpr double middle_share = 0.5;
constexpr double oscillator_stop = 18e-9;

// Add measured points to band tables, kept in vctrl order
void add_points(model::Parameters& parameters, const std::vector<std::pair<int, double>>& runs,
                const std::vector<double>& found) {
    for (std::size_t i = 0; i < runs.size(); ++i) {
        auto& table = parameters.bands[runs[i].first];
        auto at = std::lower_bound(table.vctrl.begin(), table.vctrl.end(), runs[i].second);
        auto offset = at - table.vctrl.begin();
        table.vctrl.insert(at, runs[i].second);
        table.frequency.insert(table.frequency.begin() + offset, found[i]);
    }
}

// Every band at the window's ends, then the middle and the points near the lock point of the band
// that the model picks, repeated if the finer table moves the pick to another band
int measure_bands(const Setting& setting, model::Parameters& parameters) {
    const double vdd = setting.corner.vdd;
    std::vector<std::pair<int, double>> runs;
    for (int band = 0; band < 8; ++band) {
        parameters.bands[band] = {};
        for (double share : end_shares)
            runs.push_back({band, share * vdd});
    }
    add_points(parameters, runs, oscillator_runs(setting, runs, "loop_osc_ends", oscillator_stop));
    for (int band = 0; band < 8; ++band)
        progress("band " + std::to_string(band) + text(": %.1f MHz", parameters.bands[band].frequency.front() / 1e6) +
                 text(" to %.1f MHz at the window's ends", parameters.bands[band].frequency.back() / 1e6));

    std::vector<int> swept;
    for (int pass = 0; pass < 8; ++pass) {
        int band = model::central_band(parameters, divide_by);
        if (std::find(swept.begin(), swept.end(), band) != swept.end())
            return band;
        swept.push_back(band);

        auto& table = parameters.bands[band];
        runs = {{band, middle_share * vdd}};
        add_points(parameters, runs, oscillator_runs(setting, runs, "loop_osc_middle_" + std::to_string(band), oscillator_stop));
        runs.clear();
        for (double volt : points_near(table.vctrl, table.frequency, vdd))
            runs.push_back({band, volt});
        if (!runs.empty())
            add_points(parameters, runs, oscillator_runs(setting, runs, "loop_osc_curve_" + std::to_string(band), oscillator_stop));
        for (std::size_t i = 1; i < table.frequency.size(); ++i)
            if (!(table.frequency[i] > table.frequency[i - 1]))
                throw MeasureError("band " + std::to_string(band) + text(" does not rise with vctrl near %.3f V", table.vctrl[i]));
        progress("band " + std::to_string(band) + " swept near 800 MHz over " + std::to_string(table.vctrl.size()) + " points");
    }
    throw MeasureError("the band pick did not settle");
}

// Divider delay at 800 MHz with modulus 8
void measure_divider_delay(const Setting& setting, model::Parameters& parameters) {
    const double half = 0.5 * setting.corner.vdd;
    Deck deck(setting, "loop_div");
    deck.body("benches/blocks_div.sp");
    deck.control("alterparam m0v=0");
    deck.control("alterparam m1v=0");
    deck.control("alterparam m2v=0");
    deck.control("alterparam m3v=1");
    deck.control("alterparam tclk=1.25n");
    deck.control("reset");
    deck.control("tran 10p 60n 0 20p");
    deck.control("wrdata loop_div.txt v(in) v(fdiv)");
    deck.run();
    auto table = Waveforms::read(deck.path("loop_div.txt"));
    auto input = crossings(table["v(in)"], half, Edge::rising);
    auto output = window(crossings(table["v(fdiv)"], half, Edge::rising), 20e-9, 60e-9);
    parameters.divider_delay = model::edge_delay(input, output);
    progress(text("divider delay %.0f ps at 800 MHz with modulus 8", parameters.divider_delay * 1e12));
}

// Parameters of the loop model for the band that holds 800 MHz nearest mid-window. The divider
// counts at every modulus belong to the model bench and are not repeated here.
model::Parameters loop_blocks(const Setting& setting, int& band) {
    model::Parameters parameters;
    parameters.vdd = setting.corner.vdd;
    parameters.reference_hz = reference_hz;

    measure_pump(setting, parameters);
    Filter filter = measure_filter(setting);
    parameters.r1 = filter.r1;
    parameters.c1 = filter.c1;
    parameters.c2 = filter.c2;
    measure_pfd(setting, filter, parameters);
    measure_divider_delay(setting, parameters);
    band = measure_bands(setting, parameters);
    synthetic_monitor(parameters);
    parameters.check();
    return parameters;
}

// The fitted curve as the function that the behavioural oscillator reads
std::string band_function(const BandCurve& curve) {
    std::string line = ".func fband(v) {pwl(v";
    for (std::size_t i = 0; i < curve.volts.size(); ++i) {
        char point[64];
        std::snprintf(point, sizeof point, ", %.6f, %.6e", curve.volts[i], curve.hertz[i]);
        line += point;
    }
    return line + ")}";
}

// Times at which the oscillator phase phase0 + rate t + slip(t) passes a whole cycle
std::vector<double> phase_edges(const Trace& slip, double phase0, double rate, double from, double to) {
    std::vector<double> edges;
    for (std::size_t i = 0; i + 1 < slip.time.size(); ++i) {
        double t0 = slip.time[i], t1 = slip.time[i + 1];
        if (t1 < from || t0 > to)
            continue;
        double p0 = phase0 + rate * t0 + slip.value[i];
        double p1 = phase0 + rate * t1 + slip.value[i + 1];
        for (double cycle = std::floor(p0) + 1; cycle <= p1; ++cycle) {
            double t = t0 + (cycle - p0) / (p1 - p0) * (t1 - t0);
            if (t >= from && t <= to)
                edges.push_back(t);
        }
    }
    return edges;
}

// Phase error and control voltage of each reference cycle, for the datasheet's plot
void write_phase_trace(const std::string& path, const PhaseRecord& record, const Trace& vctrl, double pfd_on) {
    std::string trace = "time_us,phase_error_ps,vctrl_v\n";
    for (const auto& sample : record.samples) {
        char row[96];
        std::snprintf(row, sizeof row, "%.6f,%.3f,%.5f\n", (sample.time - pfd_on) * 1e6, sample.error * 1e12,
                      average(vctrl, sample.time - 1e-9, sample.time));
        trace += row;
    }
    write_text(path, trace);
}

struct SettlingRun {
    bool locked = false;
    bool decided = false;  // settled and then 1 us in lock, or slipped
    double first_error = 0;
    double final_error = 0;
    double spur_dbc = 0;
    double vctrl = 0;
    double vzero = 0;
    std::vector<double> errors;
    std::vector<double> slips;
};

// Transistor PFD, pump, filter and bias around the behavioural oscillator and divider
SettlingRun settling_run(const Setting& setting, const BandCurve& curve, double preset, double length) {
    const double half = 0.5 * setting.corner.vdd;
    const double phase0 = -0.25 * divide_by;

    // The oscillator starts exactly on the fit, so its fdiv edges fall 5 ns plus whole periods
    // in. The reference is placed 1 ns ahead of the third, and stays quiet before.
    double first_edge = (-phase0 + 2 * divide_by) / target_hz + stage_guess - start_error;
    double pfd_on = first_edge - 0.25 * reference_period;
    double stop = pfd_on + length;

    Deck deck(setting, "loop_settle");
    deck.include("benches/behavioural/osc_divider.spice");
    deck.line(band_function(curve));
    deck.body("benches/loop_settle.sp");
    deck.param("vctrl0", preset);
    deck.param("vzero0", preset);
    deck.param("fnom", target_hz);
    deck.param("phase0", phase0);
    deck.param("ref_delay", first_edge - reference_period - driver_guess);
    deck.param("pfd_on", pfd_on);
    deck.control(run_for(stop));
    deck.control("wrdata loop_settle.txt v(ref) v(fdiv) v(vctrl) v(xfilter.zero) v(xosc.slip)");
    double cpu = child_cpu_minutes();
    deck.run();
    progress(text("settling run took %.2f CPU min", child_cpu_minutes() - cpu));
    auto table = Waveforms::read(deck.path("loop_settle.txt"));

    // Run from the preset, which a failed operating point would have lost
    double start = table["v(vctrl)"].value.front();
    if (std::fabs(start - preset) > 0.01)
        throw MeasureError(text("vctrl starts at %.4f V", start) + text(" instead of the preset %.4f V", preset));
    double slip = table["v(xosc.slip)"].value.front();
    if (std::fabs(slip) > 1e-3)
        throw MeasureError(text("the behavioural oscillator starts %.4f cycles off its set phase", slip));

    // Phase error at the PFD inputs
    auto reference = window(crossings(table["v(ref)"], half, Edge::rising), pfd_on, stop);
    auto feedback = crossings(table["v(fdiv)"], half, Edge::rising);
    auto record = phase_errors(reference, feedback);
    if (record.samples.empty())
        throw MeasureError("no phase sample after the PFD was enabled in the settling run");
    SettlingRun result;
    result.first_error = record.samples.front().error;
    progress(text("settling run starts with the feedback %.1f ps late", result.first_error * 1e12));

    // Keep the phase error and control voltage of each reference cycle for the datasheet
    write_phase_trace(deck.path("phase_error.csv"), record, table["v(vctrl)"], pfd_on);
    for (const auto& sample : record.samples)
        result.errors.push_back(sample.error);

    Settling settled = settling(record, settle_band, lock_window);
    double end = record.samples.back().time;
    double in_lock = end - settled.time;
    progress(text("settling run settled within 5 ps at %.3f us", (settled.time - pfd_on) * 1e6) +
             text(", then %.3f us in lock", in_lock * 1e6));
    result.slips = record.slips;
    if (!record.slips.empty())
        progress(text("settling run slipped %.0f cycles", double(record.slips.size())));
    result.decided = !record.slips.empty() || (settled.settled && in_lock >= lock_window);

    // Output edges from the integrated phase over the lock window
    auto output = phase_edges(table["v(xosc.slip)"], phase0, target_hz, end - lock_window, end);
    double output_hz = frequency(output);
    progress(text("settling run output %.4f MHz", output_hz / 1e6));
    result.locked = settled.settled && record.slips.empty() && in_lock >= lock_window &&
                    std::fabs(output_hz / target_hz - 1) < frequency_tolerance;
    result.final_error = settled.final_error;
    if (result.locked)
        result.spur_dbc = reference_spur_dbc(output, reference_hz);

    // End state for the whole deck, read in the quiet part of the last cycle
    result.vctrl = average(table["v(vctrl)"], end - 6e-9, end - 1e-9);
    result.vzero = average(table["v(xfilter.zero)"], end - 6e-9, end - 1e-9);
    progress(text("settling run ends at vctrl %.4f V", result.vctrl) + text(", C1 at %.4f V", result.vzero));
    return result;
}

}  // namespace

Deck whole_deck(const Setting& setting, const std::string& name, int band, double vctrl, double vzero,
                double ref_delay, double pfd_on) {
    Deck deck(setting, name);
    deck.include("benches/monitor_inputs.spice");
    deck.include("circuits/weylock.spice");
    deck.body("benches/loop.sp");
    deck.param("b0", band & 1);
    deck.param("b1", (band >> 1) & 1);
    deck.param("b2", (band >> 2) & 1);
    deck.param("vctrl0", vctrl);
    deck.param("vzero0", vzero);
    deck.param("ref_delay", ref_delay);
    deck.param("pfd_on", pfd_on);
    return deck;
}

// Whole deck with the PFD held in reset, from the given control and C1 voltages. A run that keeps
// its state makes one reference pulse at 10 ns, which times its driver, and then stays low, so
// that a run started from any later state brings its own reference.
OpenLoop open_loop_run(const Setting& setting, int band, double vctrl, double vzero, double length,
                       const std::string& name, const OpenOptions& options) {
    const double vdd = setting.corner.vdd;
    Deck deck = whole_deck(setting, name, band, vctrl, vzero, 10e-9, 1.0);
    for (const auto& [param, value] : options.params)
        deck.param(param, value);
    if (options.keep_state) {
        deck.line(".save all");
        deck.control("alter @vrefsrc[pulse] = [ 0 " + number_text(vdd) + " 10n 100p 100p 9.9n 1 ]");
    }
    for (const auto& line : options.solver)
        deck.control(line);
    deck.control(run_for(length, options.max_step));
    deck.control("wrdata " + name + ".txt v(ref) v(fdiv) v(clk_out) v(xpll.vctrl)");
    if (options.keep_state) {
        deck.control("set filetype=binary");
        deck.control("write " + name + ".raw");
    }
    deck.run();
    auto table = Waveforms::read(deck.path(name + ".txt"));
    double half = 0.5 * vdd;

    double start = table["v(xpll.vctrl)"].value.front();
    if (std::fabs(start - vctrl) > 0.01)
        throw MeasureError(text("vctrl starts at %.4f V", start) + text(" instead of the preset %.4f V", vctrl));
    OpenLoop result;
    result.reference = crossings(table["v(ref)"], half, Edge::rising);
    result.feedback = crossings(table["v(fdiv)"], half, Edge::rising);
    if (result.reference.empty())
        throw MeasureError("the open-loop run " + name + " gave no reference edge");
    if (options.keep_state && result.reference.size() != 1)
        throw MeasureError("the open-loop run " + name +
                           text(" holds %.0f reference edges instead of one", double(result.reference.size())));
    auto output = crossings(table["v(clk_out)"], half, Edge::rising);
    double settled = options.settled > 0 ? options.settled : 0.4 * length;
    result.output_hz = frequency(window(output, settled, length));
    return result;
}

NodeState open_state(const std::string& raw_path, double before) {
    // Leave the bench's drivers to the new run's operating point
    const std::vector<std::string> drivers{"vsupply", "vddb", "refsrc", "refn", "ref", "svcoen", "vco_en", "spfden", "pfd_en"};
    NodeState state = state_at(RawFile(raw_path), before, drivers);
    std::filesystem::remove(raw_path);
    if (state.time < before - 1e-9)
        throw MeasureError(text("the open-loop run has no time point in the 1 ns before %.3f ns", before * 1e9));
    if (state.nodes.size() < 100)
        throw MeasureError(text("the open-loop raw file holds only %.0f nodes", double(state.nodes.size())));
    progress(text("open-loop state at %.3f ns", state.time * 1e9) + text(" with %.0f node voltages", double(state.nodes.size())));
    return state;
}

Deck state_deck(const Setting& setting, const std::string& name, int band, const NodeState& state, double ref_delay,
                double pfd_on) {
    Deck deck = whole_deck(setting, name, band, state.volts("xpll.vctrl"), state.volts("xpll.xfilter.zero"), ref_delay, pfd_on);
    for (const auto& [node, volts] : state.nodes)
        if (node != "xpll.vctrl" && node != "xpll.xfilter.zero")
            deck.line(".ic v(" + node + ")=" + number_text(volts));
    const std::string vdd = number_text(setting.corner.vdd);
    deck.control("alter @vvcoen[pwl] = [ 0 " + vdd + " 1 " + vdd + " ]");
    return deck;
}

ClosedStart closed_start(const OpenLoop& open, double earliest, double length, int cycles) {
    auto target = std::lower_bound(open.feedback.begin(), open.feedback.end(), earliest);
    if (target == open.feedback.end() || *target > length - 5e-9)
        throw MeasureError("the open-loop run gave no feedback edge to start the closed-loop runs from");
    ClosedStart start;
    start.driver_delay = open.reference.front() - 10e-9;
    start.first_edge = *target;
    start.pfd_on = start.first_edge - 0.25 * reference_period;
    start.stop = start.first_edge + cycles * reference_period + 3e-9;
    progress(text("reference driver delay %.1f ps", start.driver_delay * 1e12) +
             text(", feedback edge at %.3f ns", start.first_edge * 1e9));
    return start;
}

CycleCount count_cycles(const std::string& name, const Waveforms& table, double vdd, double pfd_on, double stop,
                        int cycles) {
    double half = 0.5 * vdd;
    CycleCount result;
    result.reference = window(crossings(table["v(ref)"], half, Edge::rising), pfd_on, stop);
    auto feedback = crossings(table["v(fdiv)"], half, Edge::rising);
    result.output = crossings(table["v(clk_out)"], half, Edge::rising);
    if (result.reference.size() != std::size_t(cycles) + 1)
        throw MeasureError("the run " + name + text(" holds %.0f reference edges", double(result.reference.size())));
    result.record = phase_errors(result.reference, feedback);
    for (double slip : result.record.slips)
        progress("run " + name + text(" has no feedback edge near the reference edge at %.2f ns", slip * 1e9));

    // Count the output cycles of every feedback cycle
    auto counted = window(feedback, result.reference.front() - 0.5 * reference_period,
                          result.reference.back() + 0.5 * reference_period);
    result.counts = result.record.slips.empty() && counted.size() == std::size_t(cycles) + 1;
    for (std::size_t i = 0; i + 1 < counted.size(); ++i) {
        auto found = window(result.output, counted[i], counted[i + 1] - 1e-15).size();
        if (found != divide_by) {
            progress("run " + name + text(" shows %.0f output cycles", double(found)) + text(" in feedback cycle %.0f", double(i)));
            result.counts = false;
        }
    }
    progress("run " + name + (result.counts ? " shows" : " does not show") + " sixteen output cycles in each of its " +
             std::to_string(cycles) + " reference cycles");
    return result;
}

namespace {

struct StepRun {
    bool counts = false;         // sixteen output cycles in every feedback cycle, no slip
    std::vector<double> errors;  // at each reference edge from the first enabled one
    double power_w = 0;
};

// One ten-cycle run of the whole deck
StepRun step_run(const std::string& name, const Setting& setting, Deck deck, double pfd_on, double stop) {
    deck.run();
    auto table = Waveforms::read(deck.path(name + ".txt"));
    auto count = count_cycles(name, table, setting.corner.vdd, pfd_on, stop, step_cycles);
    StepRun result;
    result.counts = count.counts;
    for (const auto& sample : count.record.samples)
        result.errors.push_back(sample.error);

    // Power over whole reference cycles; the supply source's current flows in at its positive node
    result.power_w = -average(table["i(vip)"], count.reference.front(), count.reference.back()) * setting.corner.vdd;
    return result;
}

struct StepPair {
    bool corrects = false;
    std::vector<double> half;  // half the difference of the late and early runs
    double late_w = 0;
    double early_w = 0;
};

// Whole deck started in lock: an open-loop run places the reference, then the feedback runs
// 100 ps late in one run and 100 ps early in the other, side by side from one state of that run
StepPair step_runs(const Setting& setting, int band, double vctrl, double vzero) {
    double cpu = child_cpu_minutes();
    OpenOptions options;
    options.keep_state = true;
    OpenLoop open = open_loop_run(setting, band, vctrl, vzero, step_open_loop, "loop_step_open", options);
    progress(text("open-loop run of the whole deck at %.3f MHz", open.output_hz / 1e6) +
             text(", took %.2f CPU min", child_cpu_minutes() - cpu));
    auto start = closed_start(open, step_start, step_open_loop, step_cycles);

    // Start both runs from one open-loop state, each with its own reference
    NodeState state = open_state(setting.folder + "/loop_step_open.raw", start.pfd_on - state_lead);
    double pfd_on = start.pfd_on - state.time, stop = start.stop - state.time;

    auto prepare = [&](const std::string& name, double offset) {
        double reference = start.first_edge - offset - state.time;
        Deck deck = state_deck(setting, name, band, state, reference - start.driver_delay, pfd_on);
        deck.control(run_for(stop));
        deck.control("wrdata " + name + ".txt v(ref) v(fdiv) v(clk_out) i(vip)");
        return deck;
    };
    Deck late_deck = prepare("loop_step_late", step_offset);
    Deck early_deck = prepare("loop_step_early", -step_offset);
    auto late_future = std::async(std::launch::async, step_run, "loop_step_late", std::cref(setting), late_deck, pfd_on, stop);
    auto early_future = std::async(std::launch::async, step_run, "loop_step_early", std::cref(setting), early_deck, pfd_on, stop);
    StepRun early = early_future.get();
    StepRun late = late_future.get();
    progress(text("whole-deck runs took %.2f CPU min", child_cpu_minutes() - cpu));

    StepPair result;
    result.late_w = late.power_w;
    result.early_w = early.power_w;
    if (!late.counts || !early.counts)
        return result;
    result.half = half_difference(late.errors, early.errors);
    std::string line = "half-difference of the late and early runs (ps):";
    for (double error : result.half)
        line += text(" %.1f", error * 1e12);
    progress(line);
    progress(text("late run starts %.1f ps", late.errors.front() * 1e12) +
             text(", early run %.1f ps", early.errors.front() * 1e12) +
             text(", common drift at the last edge %.1f ps", 0.5 * (late.errors.back() + early.errors.back()) * 1e12));
    result.corrects = result.half.front() > 0 && shrinks(result.half);
    return result;
}

// Supply power of the bias and the monitor from the given file, at their operating point
double idle_power(const Setting& setting, const std::string& name, const std::string& monitor) {
    Deck deck(setting, name);
    deck.include(monitor);
    deck.body("benches/monitor_idle.sp");
    deck.control("op");
    deck.control("let supply_power = -i(vsup) * " + number_text(setting.corner.vdd));
    deck.control("print supply_power");
    return measured(measured(deck.run()), "supply_power");
}

// Whole-deck power with the idle monitor's share, which the whole deck leaves out
LoopPower power_with_monitor(const Setting& setting, double late_w, double early_w) {
    double cpu = child_cpu_minutes();
    double monitor_w = idle_power(setting, "loop_monitor_idle", "circuits/monitor.spice");
    double inputs_w = idle_power(setting, "loop_monitor_inputs", "benches/monitor_inputs.spice");
    LoopPower power = loop_power(late_w, early_w, monitor_w, inputs_w);
    progress(text("idle monitor %.4f mW", power.monitor_w * 1e3) +
             text(" from operating points with the bias, the whole monitor %.4f mW", monitor_w * 1e3) +
             text(" less its inputs in the deck %.4f mW", inputs_w * 1e3) +
             text(", took %.2f CPU min", child_cpu_minutes() - cpu));
    return power;
}

// Model against both parts, as the larger percentage of its step
bool compare_with_model(const model::Parameters& parameters, int band, double preset, const SettlingRun& settle,
                        const StepPair& step, const std::string& step_path, double& worst_pct) {
    if (!settle.slips.empty() || step.half.empty()) {
        progress("a run slipped or stopped, so the model comparison is not made");
        return false;
    }

    // Settling run from the same start state
    model::StepStart start;
    start.band = band;
    start.n = divide_by;
    start.vctrl = preset;
    start.vc1 = preset;
    start.first_error = settle.first_error;
    auto predicted = model::phase_step(parameters, start, int(settle.errors.size()));
    double settle_pct = step_difference_pct(settle.errors, predicted, settle.first_error);
    progress(text("settling run against the model: %.2f%% of the first error at worst", settle_pct));

    // Half-difference of the ten-cycle runs, with the model stepped late and early alike
    double offset = step.half.front();
    auto model_half = half_difference(model::step_in_lock(parameters, band, offset),
                                      model::step_in_lock(parameters, band, -offset));
    if (model_half.size() > step.half.size())
        throw MeasureError("the model's step response is longer than the ten-cycle runs");
    std::vector<double> measured(step.half.begin(), step.half.begin() + model_half.size());
    double step_pct = step_difference_pct(measured, model_half, offset);
    std::string line = "model half-difference for the same step (ps):";
    for (double error : model_half)
        line += text(" %.1f", error * 1e12);
    progress(line);
    progress(text("ten-cycle runs against the model: %.2f%% of the step at worst", step_pct));

    // Keep both half-differences for the datasheet's plot
    std::string table = "cycle,transistors_ps,model_ps\n";
    for (std::size_t i = 0; i < measured.size(); ++i)
        table += std::to_string(i) + text(",%.3f", measured[i] * 1e12) + text(",%.3f\n", model_half[i] * 1e12);
    write_text(step_path, table);

    worst_pct = std::max(settle_pct, step_pct);
    return true;
}

// Settling run length from the model's own run from the same start, capped at run_length
double settling_length(const model::Parameters& parameters, int band, double preset) {
    model::StepStart start;
    start.band = band;
    start.n = divide_by;
    start.vctrl = preset;
    start.vc1 = preset;
    start.first_error = start_error;
    std::vector<double> predicted;
    try {
        predicted = model::phase_step(parameters, start, int(std::round(run_length / reference_period)));
    } catch (const model::ModelError& failure) {
        progress(std::string("the model could not predict the settling run (") + failure.what() + "), so it runs the full length");
        return run_length;
    }

    PhaseRecord record;
    for (std::size_t k = 0; k < predicted.size(); ++k)
        record.samples.push_back({k * reference_period, predicted[k]});
    Settling settled = settling(record, settle_band, lock_window);
    if (!settled.settled) {
        progress("the model does not settle within 5 ps, so the settling run runs the full length");
        return run_length;
    }
    double length = std::min(run_length, settled.time + settle_margin + lock_window + reference_period);
    progress(text("the model settles within 5 ps at %.3f us", settled.time * 1e6) +
             text(", so the settling run lasts %.3f us", length * 1e6));
    return length;
}

// Block runs of this corner, the band that the model picks and its lock point
struct LockBand {
    model::Parameters parameters;
    BandCurve curve;
    double preset = 0;
};

LockBand lock_band(const Setting& setting) {
    int band = 0;
    LockBand lock;
    lock.parameters = loop_blocks(setting, band);
    lock.curve = curve_from(lock.parameters);
    if (lock.curve.band != band)
        throw MeasureError("the model picks band " + std::to_string(lock.curve.band) + " after band " +
                           std::to_string(band) + " was swept");
    lock.preset = model::lock_point(lock.parameters, lock.curve.band, divide_by).vctrl;
    return lock;
}

void split_loop(const Setting& setting) {
    double cpu = child_cpu_minutes();
    progress("split loop bench at " + setting.corner.name);

    // Block runs of this corner, which the model and the behavioural oscillator share
    LockBand lock = lock_band(setting);
    const model::Parameters& parameters = lock.parameters;
    const BandCurve& curve = lock.curve;
    const double preset = lock.preset;
    progress("band " + std::to_string(curve.band) + text(": preset %.4f V", preset) +
             text(", gain %.0f MHz/V at 800 MHz from the whole curve", gain_at(curve, target_hz) / 1e6));
    progress(text("block runs took %.2f CPU min", child_cpu_minutes() - cpu));

    // Settling run with the behavioural oscillator
    double simulations = child_cpu_minutes();
    double length = settling_length(parameters, curve.band, preset);
    SettlingRun settle = settling_run(setting, curve, preset, length);
    if (!settle.decided && length < run_length) {
        progress(text("the settling run is undecided after %.3f us, so it runs again for the full length", length * 1e6));
        settle = settling_run(setting, curve, preset, run_length);
    }

    // Ten-cycle runs of the whole deck
    StepPair step = step_runs(setting, curve.band, settle.vctrl, settle.vzero);
    progress(std::string("the whole deck ") + (step.corrects ? "corrects" : "does not correct") +
             " the step with the right sign in every cycle");
    double model_pct = 0;
    bool compared = false;
    try {
        compared = compare_with_model(parameters, curve.band, preset, settle, step, setting.folder + "/step.csv", model_pct);
    } catch (const model::ModelError& failure) {
        progress(std::string("the model could not follow the runs (") + failure.what() + "), so no model_error_pct is given");
    }

    figure("locked", settle.locked && step.corrects ? 1 : 0);
    progress("locked needs both the settling run and the ten-cycle runs of the whole deck");
    if (settle.locked) {
        figure("phase_error_ps", std::fabs(settle.final_error) * 1e12);
        progress(text("phase_error_ps from the settling run, signed %.2f ps (positive: feedback late)",
                      settle.final_error * 1e12));
        figure("spur_dbc", settle.spur_dbc);
        progress("spur_dbc from the settling run, the behavioural oscillator's phase over its last 1 us");
    } else {
        progress("the settling run did not lock, so no static phase error or spur is given");
    }
    LoopPower power = power_with_monitor(setting, step.late_w, step.early_w);
    figure("power_mw", power.total_w * 1e3);
    progress(text("power_mw is the whole deck's %.3f mW", power.runs_w * 1e3) +
             text(" (late run %.3f mW,", step.late_w * 1e3) + text(" early run %.3f mW,", step.early_w * 1e3) +
             " each over ten reference cycles)" + text(" plus the idle monitor's %.4f mW", power.monitor_w * 1e3));
    if (compared) {
        figure("model_error_pct", model_pct);
        progress("model_error_pct is the larger of the settling run's and the ten-cycle runs' comparisons");
    }
    progress(text("settling and whole-deck runs took %.2f CPU min", child_cpu_minutes() - simulations));
    progress(text("bench took %.2f CPU min in all", child_cpu_minutes() - cpu));
}

// Whole transistor deck from a 1 ns phase error to 1 us in lock
void whole_loop(const Setting& setting) {
    const double half = 0.5 * setting.corner.vdd;
    progress("whole transistor loop at " + setting.corner.name);

    // Band and preset from the oscillator's own runs
    BandCurve curve = fit_band(setting);
    double vctrl = preset_for(curve, target_hz);
    double gain = gain_at(curve, target_hz);
    progress(text("vctrl preset %.4f V", vctrl) + text(", gain %.0f MHz/V", gain / 1e6));

    // Open-loop timing, with one correction of the preset
    OpenLoop open = open_loop_run(setting, curve.band, vctrl, vctrl, open_loop, "loop_open");
    progress(text("open loop at %.2f MHz", open.output_hz / 1e6));
    if (std::fabs(open.output_hz / target_hz - 1) > 2e-3) {
        vctrl += (target_hz - open.output_hz) / gain;
        open = open_loop_run(setting, curve.band, vctrl, vctrl, open_loop, "loop_open2");
        progress(text("preset moved to %.4f V,", vctrl) + text(" open loop at %.2f MHz", open.output_hz / 1e6));
    }

    // Place a reference edge 1 ns ahead of a feedback edge near the end of the open-loop run
    auto target = std::lower_bound(open.feedback.begin(), open.feedback.end(), 0.6 * open_loop);
    if (target == open.feedback.end())
        throw MeasureError("the open-loop run gave no feedback edge to start from");
    double driver_delay = open.reference.front() - 10e-9;
    double first_edge = *target - start_error;
    double ref_delay = std::fmod(first_edge - driver_delay, reference_period);
    double pfd_on = first_edge - 0.5 * reference_period;
    progress(text("reference driver delay %.1f ps", driver_delay * 1e12));

    // Closed loop
    Deck deck = whole_deck(setting, "loop", curve.band, vctrl, vctrl, ref_delay, pfd_on);
    double stop = pfd_on + whole_run_length;
    deck.control(run_for(stop));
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
    write_phase_trace(deck.path("phase_error.csv"), record, table["v(xpll.vctrl)"], pfd_on);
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

    // Drift of vctrl while locked, which a step of the VCO reference filter would leave
    double slope = drift_rate(table["v(xpll.vctrl)"], end - lock_window, end);
    progress(text("vctrl drifts by %.3f mV/us over the lock window", slope * 1e-3));

    figure("locked", locked ? 1 : 0);
    if (locked) {
        figure("phase_error_ps", std::fabs(settled.final_error) * 1e12);
        progress(text("signed static phase error %.2f ps (positive: feedback late)", settled.final_error * 1e12));
        figure("spur_dbc", reference_spur_dbc(output, reference_hz));
    } else {
        progress("not locked, so no static phase error or spur is given");
    }
    double deck_w = -average(table["i(vip)"], end - lock_window, end) * setting.corner.vdd;
    LoopPower power = power_with_monitor(setting, deck_w, deck_w);
    figure("power_mw", power.total_w * 1e3);
    progress(text("power_mw is the whole deck's %.3f mW over the lock window", deck_w * 1e3) +
             text(" plus the idle monitor's %.4f mW", power.monitor_w * 1e3));
    progress(text("CPU time of the bench and its ngspice runs %.1f min", child_cpu_minutes()));
}

// Whole deck in lock at a given solver setting. The split bench's block runs and settling run
// give the locked state, the whole deck runs open loop from it to time its edges, and the
// closed-loop run starts from that open-loop state with the settling run's final error.
void locked_loop(const Setting& setting, const SolverSetting& solver) {
    double cpu = child_cpu_minutes();
    progress("whole transistor loop in lock at " + setting.corner.name + ", " + solver.summary());

    // Locked state from the split bench's runs
    LockBand lock = lock_band(setting);
    const model::Parameters& parameters = lock.parameters;
    const BandCurve& curve = lock.curve;
    const double preset = lock.preset;
    progress("band " + std::to_string(curve.band) + text(": preset %.4f V", preset));
    double length = settling_length(parameters, curve.band, preset);
    SettlingRun settle = settling_run(setting, curve, preset, length);
    if (!settle.decided && length < run_length)
        settle = settling_run(setting, curve, preset, run_length);
    if (!settle.locked)
        throw MeasureError("the settling run did not lock, so there is no locked state to start from");
    progress(text("settling run locked at %.2f ps", settle.final_error * 1e12) +
             text(", block and settling runs took %.2f CPU min", child_cpu_minutes() - cpu));

    // Open loop from the locked state, at the solver setting
    double open_cpu = child_cpu_minutes();
    OpenOptions options;
    options.keep_state = true;
    options.solver = {solver.option_line()};
    options.max_step = solver.step;
    OpenLoop open = open_loop_run(setting, curve.band, settle.vctrl, settle.vzero, step_open_loop, "loop_locked_open", options);
    progress(text("open-loop run at %.3f MHz", open.output_hz / 1e6) +
             text(", took %.2f CPU min", child_cpu_minutes() - open_cpu));
    auto start = closed_start(open, step_start, step_open_loop, 1);
    NodeState state = open_state(setting.folder + "/loop_locked_open.raw", start.pfd_on - state_lead);

    // Closed loop from the open-loop state with the settling run's error
    double pfd_on = start.pfd_on - state.time;
    double stop = pfd_on + locked_length;
    double reference = start.first_edge - settle.final_error - state.time;
    Deck deck = state_deck(setting, "loop_locked", curve.band, state, reference - start.driver_delay, pfd_on);
    deck.control(solver.option_line());
    deck.control(run_for(stop, solver.step));
    deck.control("wrdata loop_locked.txt v(ref) v(fdiv) v(clk_out) v(xpll.vctrl) i(vip)");
    double closed_cpu = child_cpu_minutes();
    deck.run();
    double closed_minutes = child_cpu_minutes() - closed_cpu;
    auto table = Waveforms::read(deck.path("loop_locked.txt"));

    // Phase error over the run and its last microsecond
    const double half = 0.5 * setting.corner.vdd;
    auto edges = window(crossings(table["v(ref)"], half, Edge::rising), pfd_on, stop);
    auto record = phase_errors(edges, crossings(table["v(fdiv)"], half, Edge::rising));
    if (record.samples.empty())
        throw MeasureError("no phase sample after the PFD was enabled");
    write_phase_trace(deck.path("phase_error.csv"), record, table["v(xpll.vctrl)"], pfd_on);
    for (double slip : record.slips)
        progress(text("no feedback edge near the reference edge at %.2f ns", slip * 1e9));
    double end = record.samples.back().time;
    double first = record.samples.front().error;
    double last = mean_error(record, end - lock_window, end);
    double lowest = last, highest = last;
    for (const auto& sample : record.samples)
        if (sample.time >= end - lock_window) {
            lowest = std::min(lowest, sample.error);
            highest = std::max(highest, sample.error);
        }
    auto output = window(crossings(table["v(clk_out)"], half, Edge::rising), end - lock_window, end);
    double output_hz = frequency(output);
    double slope = drift_rate(table["v(xpll.vctrl)"], end - lock_window, end);
    progress(text("first phase error %.2f ps", first * 1e12) + text(", static error over the last 1 us %.2f ps", last * 1e12) +
             text(" (%.2f", lowest * 1e12) + text(" to %.2f ps, positive: feedback late)", highest * 1e12));
    progress(text("output %.4f MHz", output_hz / 1e6) + text(", vctrl drifts by %.3f mV/us", slope * 1e-3) +
             text(" over the last 1 us, %.0f slips", double(record.slips.size())));
    progress(text("closed-loop run took %.2f CPU min", closed_minutes) +
             text(", %.3f CPU min per simulated ns", closed_minutes / (locked_length * 1e9)));
    progress(text("bench took %.2f CPU min in all", child_cpu_minutes() - cpu));

    figure("locked_start_ps", first * 1e12);
    figure("static_error_ps", last * 1e12);
    figure("slips", double(record.slips.size()));
    figure("output_mhz", output_hz / 1e6);
    figure("vctrl_drift_mv_per_us", slope * 1e-3);
}

}  // namespace

void loop_bench(const std::string& corner) { loop_bench(corner, false); }

void locked_loop_bench(const std::string& corner, const BenchOptions& options) {
    refuse_unknown(options, "loop-locked", {});
    SolverSetting solver = solver_from(options);
    Setting setting = setting_for("loop-locked/" + solver.tag(), loop_cells(), corner);
    locked_loop(setting, solver);
}

void loop_bench(const std::string& corner, bool whole) {
    Setting setting = setting_for(whole ? "loop-whole" : "loop", loop_cells(), corner);
    if (whole)
        whole_loop(setting);
    else
        split_loop(setting);
}

}  // namespace weylock
