// Fixed-line drift bench

#include "benches.hpp"
#include "edges.hpp"
#include "spice.hpp"

#include <set>
#include <string>
#include <vector>

namespace weylock {

namespace {

const std::vector<std::string> drift_cells{"bias", "vco_vi", "vco"};

constexpr double release = 300e-9;
constexpr double drift_from = 0.4e-6;
constexpr double drift_to = 1.08e-6;
constexpr double mean_window = 20e-9;  // lines and ring read over the ring periods in this span
constexpr double run_past = 1e-9;  // so that the last reading falls inside the trace

std::string option_or(const BenchOptions& options, const std::string& name, const std::string& fallback) {
    auto found = options.find(name);
    return found == options.end() ? fallback : found->second;
}

}  // namespace

double number_or_throw(const std::string& name, const std::string& value) {
    try {
        std::size_t used = 0;
        double number = std::stod(value, &used);
        if (used == value.size())
            return number;
    } catch (const std::exception&) {
    }
    throw MeasureError("--" + name + " needs a plain number, not '" + value + "'");
}

void refuse_unknown(const BenchOptions& options, const std::string& bench, const std::set<std::string>& own) {
    static const std::set<std::string> solver{"step", "reltol", "abstol", "chgtol", "vntol", "method"};
    for (const auto& entry : options)
        if (!solver.count(entry.first) && !own.count(entry.first))
            throw MeasureError(bench + " takes no option --" + entry.first);
}

SolverSetting solver_from(const BenchOptions& options) {
    SolverSetting solver;
    solver.step = option_or(options, "step", solver.step);
    solver.reltol = option_or(options, "reltol", solver.reltol);
    solver.abstol = option_or(options, "abstol", solver.abstol);
    solver.chgtol = option_or(options, "chgtol", solver.chgtol);
    solver.vntol = option_or(options, "vntol", solver.vntol);
    solver.method = option_or(options, "method", solver.method);
    if (solver.method != "trap" && solver.method != "gear")
        throw MeasureError("--method must be trap or gear");
    for (const auto& [name, value] : std::vector<std::pair<std::string, std::string>>{{"step", solver.step},
                                                                                     {"reltol", solver.reltol},
                                                                                     {"abstol", solver.abstol},
                                                                                     {"chgtol", solver.chgtol},
                                                                                     {"vntol", solver.vntol}})
        if (!(number_or_throw(name, value) > 0))
            throw MeasureError("--" + name + " must be positive");
    return solver;
}

std::string SolverSetting::option_line() const {
    return "option method=" + method + " reltol=" + reltol + " abstol=" + abstol + " chgtol=" + chgtol + " vntol=" + vntol;
}

std::string SolverSetting::tag() const {
    return "s" + step + "_r" + reltol + "_a" + abstol + "_q" + chgtol + "_n" + vntol + "_" + method;
}

std::string SolverSetting::summary() const {
    return "maximum step " + step + ", reltol " + reltol + ", abstol " + abstol + ", chgtol " + chgtol + ", vntol " + vntol +
           ", " + method;
}

// The ring's fixed gate lines sit behind 4 Mohm, so the charge that the running ring kicks into
// them returns every cycle and any net error of the solver stays on the line. This deck gives
// the lines' drift over a fixed window after hold's release at one solver setting, so that
// settings can be compared by their drift alone.
void line_drift_bench(const std::string& corner, const BenchOptions& options) {
    refuse_unknown(options, "line-drift", {"band", "vctrl", "extra"});

    // Read the setting
    SolverSetting solver = solver_from(options);
    const std::string extra = option_or(options, "extra", "0");
    if (number_or_throw("extra", extra) < 0)
        throw MeasureError("--extra must not be negative");
    const double band_number = number_or_throw("band", option_or(options, "band", "0"));
    const int band = int(band_number);
    if (band != band_number || band < 0 || band > 7)
        throw MeasureError("--band must be a whole number from 0 to 7");

    // Keep each setting in its own folder so that runs can go side by side
    const std::string tag = "b" + std::to_string(band) + "_v" + option_or(options, "vctrl", "half") + "_" + solver.tag() +
                            "_c" + extra;
    Setting setting = setting_for("line-drift/" + tag, drift_cells, corner);
    const double vdd = setting.corner.vdd;
    const double vctrl = options.count("vctrl") ? number_or_throw("vctrl", options.at("vctrl")) : 0.5 * vdd;
    progress("line drift at " + setting.corner.name + text(", %.2f V", vdd) + text(", %.0f C", setting.corner.temp) +
             ", band " + std::to_string(band) + text(", vctrl %.4f V", vctrl));
    progress(solver.summary() + ", " + extra + " F more on each line");

    // Build and run the deck
    Deck deck(setting, "line_drift");
    deck.body("benches/line_drift.sp");
    deck.param("b0", band & 1);
    deck.param("b1", (band >> 1) & 1);
    deck.param("b2", (band >> 2) & 1);
    deck.param("vctrl_v", vctrl);
    deck.param("release", release);
    if (number_or_throw("extra", extra) > 0) {
        deck.line("cextra_n vbnf 0 " + extra);
        deck.line("cextra_p vbpf vdd " + extra);
    }
    deck.control(solver.option_line());
    deck.control("tran " + solver.step + " " + number_text(drift_to + run_past) + " 0 " + solver.step);
    deck.control("wrdata line_drift.txt v(out) v(vbnf) v(vbpf)");
    double cpu = child_cpu_minutes();
    deck.run();
    double minutes = child_cpu_minutes() - cpu;

    // Read the lines over whole ring periods, because each carries about 1 to 2 mV of ripple
    // at the ring's rate, which a reading at one instant would add to the drift
    auto table = Waveforms::read(deck.path("line_drift.txt"));
    const auto& line_n = table["v(vbnf)"];
    const auto& line_p = table["v(vbpf)"];
    auto edges = crossings(table["v(out)"], 0.5 * vdd, Edge::rising);
    auto early = window(edges, drift_from - mean_window, drift_from);
    auto late = window(edges, drift_to - mean_window, drift_to);
    if (early.size() < 10 || late.size() < 10)
        throw MeasureError("the ring does not run through the drift window");
    auto mean = [&](const Trace& line, double end) { return cycle_average(line, edges, end - mean_window, end); };
    double before = release - 10e-9;
    double n_before = mean(line_n, before), p_before = mean(line_p, before);
    double n_from = mean(line_n, drift_from), p_from = mean(line_p, drift_from);
    double n_to = mean(line_n, drift_to), p_to = mean(line_p, drift_to);
    progress(text("lines before release: vbnf %.5f V", n_before) + text(", vbpf %.5f V", p_before));
    progress(text("lines at %.2f us:", drift_from * 1e6) + text(" vbnf %.5f V", n_from) + text(", vbpf %.5f V", p_from) +
             text(", ring %.3f MHz", frequency(early) / 1e6));
    progress(text("lines at %.2f us:", drift_to * 1e6) + text(" vbnf %.5f V", n_to) + text(", vbpf %.5f V", p_to) +
             text(", ring %.3f MHz", frequency(late) / 1e6));
    progress(text("at single instants the drift would read vbnf %+.3f mV", 1e3 * (value_at(line_n, drift_to) - value_at(line_n, drift_from))) +
             text(", vbpf %+.3f mV", 1e3 * (value_at(line_p, drift_to) - value_at(line_p, drift_from))));
    progress(text("run took %.2f CPU minutes", minutes) +
             text(", %.4f CPU minutes per simulated ns", minutes / ((drift_to + run_past) * 1e9)));

    figure("vbnf_release_mv", 1e3 * (n_from - n_before));
    figure("vbpf_release_mv", 1e3 * (p_from - p_before));
    figure("vbnf_drift_mv", 1e3 * (n_to - n_from));
    figure("vbpf_drift_mv", 1e3 * (p_to - p_from));
    figure("cpu_min_per_ns", minutes / ((drift_to + run_past) * 1e9));
}

}  // namespace weylock
