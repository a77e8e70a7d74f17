// Block runs for the loop model

#include "blocks.hpp"

#include "benches.hpp"
#include "block_fits.hpp"
#include "curve.hpp"
#include "edges.hpp"
#include "phase.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <sstream>

namespace weylock {

const std::vector<std::string> block_cells{"pfd", "charge_pump", "loop_filter", "vco", "vco_vi", "div2", "divn", "bias", "outbuf"};

namespace {

constexpr double target_hz = 800e6;

// Oscillator fractions of vdd: the window's ends and middle for every band, and for each band
// that holds 800 MHz the four points of a 0.05 grid nearest its lock point. The monotone cubic's
// slope between two points depends on them and one neighbour each side, so Kvco at the lock
// point comes out as it does with the whole grid from 0.2 to 0.8.
const double coarse_points[] = {0.25, 0.5, 0.75};
constexpr double grid_low = 0.2;
constexpr double grid_step = 0.05;
constexpr int grid_count = 13;
constexpr int points_near_lock = 4;

// Runs of 13 ns, the frequency taken from the ring's own output over whole periods from 6 ns
// on. The slowest bands at ss have only their first whole period before 13 ns, which reads
// about 0.3% fast, and then that period is taken. Against the 18 ns runs read from 6 ns, the
// CI tables of 1198dcc moved by 0.11% at most at tt and 0.05% at ff.
constexpr double oscillator_stop = 13e-9;
constexpr double oscillator_from = 6e-9;
constexpr int oscillator_periods = 1;

// Pump sweep, as fractions of vdd
constexpr double sweep_low = 0.15;
constexpr double sweep_high = 0.85;
constexpr double sweep_step = 0.05;

// Filter fit frequencies
constexpr double filter_low_hz = 10e3;
constexpr double filter_fit_hz = 1.3e6;

// PFD run
constexpr double period = 20e-9;
constexpr double first_edge = 5e-9;
constexpr double offset = 30e-12;
constexpr int cycles_each = 4;

// Divider counts
constexpr double divider_margin = 1.3;
constexpr int divider_periods = 6;

}  // namespace

// Oscillator tables

std::vector<double> oscillator_runs(const Setting& setting, const std::vector<std::pair<int, double>>& runs,
                                    const std::string& name, double stop) {
    Deck deck(setting, name);
    deck.body("benches/osc.sp");
    for (std::size_t i = 0; i < runs.size(); ++i) {
        int band = runs[i].first;
        for (int bit = 0; bit < 3; ++bit)
            deck.control("alterparam b" + std::to_string(bit) + "=" + std::to_string((band >> bit) & 1));
        deck.control("alterparam vctrl_v=" + number_text(runs[i].second));
        deck.control("reset");
        deck.control("tran 5p " + number_text(stop) + " 0 20p");
        deck.control("wrdata " + name + "_" + std::to_string(i) + ".txt v(out)");
    }
    deck.run();

    std::vector<double> found;
    for (std::size_t i = 0; i < runs.size(); ++i) {
        auto table = Waveforms::read(deck.path(name + "_" + std::to_string(i) + ".txt"));
        auto edges = crossings(table["v(out)"], 0.5 * setting.corner.vdd, Edge::rising);
        try {
            found.push_back(model::ring_frequency(edges, oscillator_from, stop, oscillator_periods));
        } catch (const model::ModelError& failure) {
            throw MeasureError(std::string(failure.what()) + " in " + deck.path(name + "_" + std::to_string(i) + ".txt"));
        }
    }
    return found;
}

// Grid points nearest the lock point of a band, less those already run
std::vector<double> points_near(const std::vector<double>& volts, const std::vector<double>& hertz, double vdd) {
    model::Curve curve(volts, hertz);
    double low = volts.front(), high = volts.back();
    bool rising = hertz.back() > hertz.front();
    for (int step = 0; step < 60; ++step) {
        double middle = 0.5 * (low + high);
        ((curve.value(middle) < target_hz) == rising ? low : high) = middle;
    }
    double lock = 0.5 * (low + high);

    std::vector<double> grid;
    for (int i = 0; i < grid_count; ++i)
        grid.push_back((grid_low + i * grid_step) * vdd);
    std::sort(grid.begin(), grid.end(), [&](double a, double b) { return std::fabs(a - lock) < std::fabs(b - lock); });
    grid.resize(points_near_lock);
    std::vector<double> chosen;
    for (double volt : grid)
        if (std::none_of(volts.begin(), volts.end(), [&](double run) { return std::fabs(run - volt) < 1e-6; }))
            chosen.push_back(volt);
    return chosen;
}

namespace {


void measure_oscillator(const Setting& setting, model::Parameters& parameters, double& band0_top) {
    const double vdd = setting.corner.vdd;
    std::vector<std::pair<int, double>> runs;
    for (int band = 0; band < 8; ++band)
        for (double share : coarse_points)
            runs.push_back({band, share * vdd});
    auto found = oscillator_runs(setting, runs, "blocks_osc", oscillator_stop);

    std::vector<std::vector<std::pair<double, double>>> points(8);
    for (std::size_t i = 0; i < runs.size(); ++i)
        points[runs[i].first].push_back({runs[i].second, found[i]});

    // Points around the lock point of each band that holds the target inside the window
    std::vector<std::pair<int, double>> more;
    for (int band = 0; band < 8; ++band) {
        double low = points[band].front().second, high = points[band].back().second;
        if (std::min(low, high) <= target_hz && target_hz <= std::max(low, high)) {
            std::vector<double> volts, hertz;
            for (const auto& [volt, hz] : points[band]) {
                volts.push_back(volt);
                hertz.push_back(hz);
            }
            for (double volt : points_near(volts, hertz, vdd))
                more.push_back({band, volt});
        }
    }
    if (more.empty())
        throw MeasureError("no band holds 800 MHz inside the control window");
    auto extra = oscillator_runs(setting, more, "blocks_osc_curve", oscillator_stop);
    for (std::size_t i = 0; i < more.size(); ++i)
        points[more[i].first].push_back({more[i].second, extra[i]});

    band0_top = 0;
    for (int band = 0; band < 8; ++band) {
        std::sort(points[band].begin(), points[band].end());
        auto& table = parameters.bands[band];
        table.vctrl.clear();
        table.frequency.clear();
        for (const auto& point : points[band]) {
            if (!(point.second > 0))
                throw MeasureError("band " + std::to_string(band) + " does not oscillate at " + number_text(point.first) + " V");
            table.vctrl.push_back(point.first);
            table.frequency.push_back(point.second);
        }
        if (band == 0)
            band0_top = *std::max_element(table.frequency.begin(), table.frequency.end());
        progress("band " + std::to_string(band) + text(": %.1f MHz", table.frequency.front() / 1e6) +
                 text(" to %.1f MHz", table.frequency.back() / 1e6) + " over " + std::to_string(table.vctrl.size()) +
                 " points");
    }
}

}  // namespace

// Pump currents, hold drive and presets at DC

void measure_pump(const Setting& setting, model::Parameters& parameters) {
    const double vdd = setting.corner.vdd;
    Deck deck(setting, "blocks_pump_dc");
    deck.body("benches/blocks_pump_dc.sp");
    deck.control("dc vctrl_src " + number_text(sweep_low * vdd) + " " + number_text((sweep_high + 1e-6) * vdd) + " " +
                 number_text(sweep_step * vdd));
    deck.control("wrdata blocks_pump_dc.txt i(vmeas_up) i(vmeas_dn) i(vmeas_hold) i(vmeas_off) v(held0) v(held1) v(held2)");
    deck.run();
    auto table = Waveforms::read(deck.path("blocks_pump_dc.txt"));
    const auto& up = table["i(vmeas_up)"];
    const auto& down = table["i(vmeas_dn)"];
    const auto& hold = table["i(vmeas_hold)"];
    const auto& off = table["i(vmeas_off)"];

    // Current out of the pump is positive for up, into it for down, net of the idle pump
    parameters.pump_vctrl = up.time;
    parameters.pump_up.clear();
    parameters.pump_down.clear();
    for (std::size_t i = 0; i < up.time.size(); ++i) {
        parameters.pump_up.push_back(-(up.value[i] - off.value[i]));
        parameters.pump_down.push_back(down.value[i] - off.value[i]);
    }

    // Hold drive at the window's ends, pulling towards the middle preset
    auto at = [&](const Trace& trace, double volts) {
        auto index = std::min_element(trace.time.begin(), trace.time.end(), [&](double a, double b) {
                         return std::fabs(a - volts) < std::fabs(b - volts);
                     }) - trace.time.begin();
        return std::make_pair(trace.value[index], off.value[index]);
    };
    auto low = at(hold, 0.25 * vdd), high = at(hold, 0.75 * vdd);
    double sourced = -(low.first - low.second), sunk = high.first - high.second;
    progress(text("hold driver sources %.1f uA", sourced * 1e6) + text(" at 0.25 vdd and sinks %.1f uA at 0.75 vdd", sunk * 1e6));
    if (!(sourced > 0 && sunk > 0))
        throw MeasureError("the hold driver does not pull vctrl towards its preset");
    parameters.hold_current = std::min(sourced, sunk);

    for (int preset = 0; preset < 3; ++preset)
        parameters.presets[preset] = table["v(held" + std::to_string(preset) + ")"].value.front();
    progress(text("held presets %.4f V,", parameters.presets[0]) + text(" %.4f V", parameters.presets[1]) +
             text(" and %.4f V", parameters.presets[2]));

    auto up_mid = at(up, 0.5 * vdd), down_mid = at(down, 0.5 * vdd);
    progress(text("pump at 0.5 vdd: up %.2f uA", -(up_mid.first - up_mid.second) * 1e6) +
             text(", down %.2f uA (DC)", (down_mid.first - down_mid.second) * 1e6));
}

// Loop filter from its admittance

Filter measure_filter(const Setting& setting) {
    Deck deck(setting, "blocks_filter");
    deck.body("benches/blocks_filter.sp");
    deck.control("ac dec 20 1k 100meg");
    deck.control("let zr = real(v(vctrl))");
    deck.control("let zi = imag(v(vctrl))");
    deck.control("wrdata blocks_filter.txt zr zi");
    deck.run();
    auto table = Waveforms::read(deck.path("blocks_filter.txt"));
    const auto& real = table["zr"];
    const auto& imag = table["zi"];
    std::vector<std::complex<double>> impedance;
    for (std::size_t i = 0; i < real.value.size(); ++i)
        impedance.emplace_back(real.value[i], imag.value[i]);

    Filter filter;
    try {
        auto fit = model::fit_filter(real.time, impedance, filter_low_hz, filter_fit_hz);
        filter = {fit.r1, fit.c1, fit.c2};
    } catch (const model::ModelError& failure) {
        throw MeasureError(failure.what());
    }
    progress(text("filter R1 %.2f kOhm,", filter.r1 / 1e3) + text(" C1 %.2f pF,", filter.c1 * 1e12) +
             text(" C2 %.3f pF", filter.c2 * 1e12));
    return filter;
}

// PFD reset pulse and pump charge a cycle

double measure_pfd(const Setting& setting, const Filter& filter, model::Parameters& parameters) {
    const double vdd = setting.corner.vdd;
    Deck deck(setting, "blocks_pfd");
    deck.body("benches/blocks_pfd.sp");
    deck.line(feedback_source(vdd, first_edge, period, offset, cycles_each));
    double stop = first_edge + 2 * cycles_each * period;
    deck.control("tran 5p " + number_text(stop * 1e9) + "n 0 20p");
    deck.control("wrdata blocks_pfd.txt v(up) v(dn) v(vctrl) v(xfilter.zero)");
    deck.run();
    auto table = Waveforms::read(deck.path("blocks_pfd.txt"));

    // Net charge a cycle from the filter's own fitted capacitors
    const auto& top = table["v(vctrl)"];
    const auto& zero = table["v(xfilter.zero)"];
    auto charge = [&](int cycle) {
        double time = first_edge + cycle * period - 0.25 * period;
        return filter.c1 * average(zero, time - 1e-9, time) + filter.c2 * average(top, time - 1e-9, time);
    };
    double early = (charge(cycles_each) - charge(1)) / (cycles_each - 1);
    double late = (charge(2 * cycles_each) - charge(cycles_each + 1)) / (cycles_each - 1);
    auto point = lock_point(early, late, offset);
    progress(text("pump charge gain %.2f uA at 0.5 vdd,", point.gain * 1e6) +
             text(" lock point %+.1f ps", point.offset * 1e12));

    // Reset pulse: up with early feedback and down with late, each the later of the pair
    auto widths = [&](const std::string& name, int first, int last) {
        const auto& trace = table[name];
        double from = first_edge + first * period - 0.25 * period, to = first_edge + last * period - 0.25 * period;
        auto found = pulse_widths(window(crossings(trace, 0.5 * vdd, Edge::rising), from, to),
                                  window(crossings(trace, 0.5 * vdd, Edge::falling), from, to + 0.5 * period));
        if (found.empty())
            throw MeasureError("no " + name + " pulse in the PFD run");
        double sum = 0;
        for (double width : found)
            sum += width;
        return sum / found.size();
    };
    parameters.reset_pulse = 0.5 * (widths("v(up)", 1, cycles_each) + widths("v(dn)", cycles_each + 1, 2 * cycles_each));
    progress(text("PFD reset pulse %.0f ps", parameters.reset_pulse * 1e12));

    // The loop integrates the pump's charge a cycle, which exceeds its DC current, so the DC
    // curves are scaled to the charge gain at mid window and keep their shape over vctrl
    double mid = 0.5 * vdd;
    double dc = 0.5 * (model::pump_up(parameters, mid) + model::pump_down(parameters, mid));
    double scale = point.gain / dc;
    progress(text("pump currents scaled by %.3f to the charge gain", scale));
    if (!(scale > 0.5 && scale < 2))
        throw MeasureError("the pump's charge gain and DC current disagree by over a factor of 2");
    for (auto& current : parameters.pump_up)
        current *= scale;
    for (auto& current : parameters.pump_down)
        current *= scale;
    return point.gain;
}

namespace {

// Divider counts at every modulus, and the delay at 800 MHz

std::string modulus_bits(int m) {
    std::string text;
    for (int bit = 0; bit < 4; ++bit)
        text += "alterparam m" + std::to_string(bit) + "v=" + std::to_string((m >> bit) & 1) + "\n";
    return text;
}

void measure_divider(const Setting& setting, double test_hz, BlockRuns& runs) {
    const double half = 0.5 * setting.corner.vdd;
    Deck deck(setting, "blocks_div");
    deck.body("benches/blocks_div.sp");
    double fast = 1 / test_hz;
    for (int m = 5; m <= 10; ++m) {
        std::istringstream lines(modulus_bits(m));
        for (std::string line; std::getline(lines, line);)
            deck.control(line);
        deck.control("alterparam tclk=" + number_text(fast));
        deck.control("reset");
        // End a quarter period off the clock's breakpoints: a stop time on an edge can leave
        // ngspice a last step of 1e-23 s and abort the run
        double stop = (2 * m * (divider_periods + 2) + 10.25) * fast;
        // Cap the step at a twentieth of the clock period. At ss, caps of a 25th and a 10th
        // gave the same counts, ratios and delay as a 50th in 0.7 and 0.5 of its CPU time.
        deck.control("tran " + number_text(fast / 100) + " " + number_text(stop) + " 0 " + number_text(fast / 20));
        deck.control("wrdata blocks_div_" + std::to_string(m) + ".txt v(in) v(fdiv)");
    }
    std::istringstream lines(modulus_bits(8));
    for (std::string line; std::getline(lines, line);)
        deck.control(line);
    deck.control("alterparam tclk=1.25n");
    deck.control("reset");
    deck.control("tran 10p 60n 0 20p");
    deck.control("wrdata blocks_div_delay.txt v(in) v(fdiv)");
    deck.run();

    // Input edges between consecutive fdiv edges, after the first two
    runs.divider.clear();
    runs.divider_test_hz = test_hz;
    for (int m = 5; m <= 10; ++m) {
        auto table = Waveforms::read(deck.path("blocks_div_" + std::to_string(m) + ".txt"));
        auto input = crossings(table["v(in)"], half, Edge::rising);
        auto output = crossings(table["v(fdiv)"], half, Edge::rising);
        auto check = model::check_divider(input, output, 2 * m, divider_periods - 2);
        progress("modulus " + std::to_string(m) + text(" at %.0f MHz: ", test_hz / 1e6) + std::to_string(check.periods) +
                 " fdiv periods, " + (check.correct ? "counts right" : "miscounts") + text(", period ratio %.4f", check.ratio));
        runs.divider.push_back({m, check.ratio, check.correct});
    }

    auto table = Waveforms::read(deck.path("blocks_div_delay.txt"));
    auto input = crossings(table["v(in)"], half, Edge::rising);
    auto output = window(crossings(table["v(fdiv)"], half, Edge::rising), 20e-9, 60e-9);
    runs.parameters.divider_delay = model::edge_delay(input, output);
    progress(text("divider delay %.0f ps at 800 MHz with modulus 8", runs.parameters.divider_delay * 1e12));
}

}  // namespace

void synthetic_monitor(model::Parameters& parameters) {
    // Delay rising with the code, as each set bit of mon_dac adds its segment's resistance and
    // takes current from the chain. Start, span and ring period are near the monitor bench's
    // at tt, where the ring's period is twice the chain's delay.
    const double base = 1.18e-9, span = 700e-12;
    for (int code = 0; code < 128; ++code) {
        parameters.chain_delay[code] = base + span * code / 127;
        parameters.ring_period[code] = 2 * parameters.chain_delay[code];
    }
    parameters.fixed_delay = 0.5 * (parameters.chain_delay[0] + parameters.chain_delay[127]);
    parameters.latch_delay = 300e-12;
}

BlockRuns measure_blocks(const Setting& setting) {
    double last = child_cpu_minutes();
    auto lap = [&](const std::string& what) {
        double now = child_cpu_minutes();
        progress(what + text(" took %.2f CPU minutes", now - last));
        last = now;
    };
    BlockRuns runs;
    auto& parameters = runs.parameters;
    parameters.vdd = setting.corner.vdd;
    parameters.reference_hz = 50e6;

    double band0_top = 0;
    progress("oscillator curves");
    measure_oscillator(setting, parameters, band0_top);
    lap("oscillator runs");
    progress("pump currents, hold drive and presets");
    measure_pump(setting, parameters);
    lap("pump DC run");
    progress("loop filter");
    Filter filter = measure_filter(setting);
    parameters.r1 = filter.r1;
    parameters.c1 = filter.c1;
    parameters.c2 = filter.c2;
    lap("filter run");
    progress("PFD and pump charge a cycle");
    runs.pump_charge_gain = measure_pfd(setting, filter, parameters);
    lap("PFD run");

    progress("divider counts and delay");
    measure_divider(setting, divider_margin * band0_top, runs);
    lap("divider runs");

    synthetic_monitor(parameters);
    parameters.check();
    return runs;
}

}  // namespace weylock
