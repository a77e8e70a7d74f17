// Model bench: block runs, then the loop model

#include "benches.hpp"
#include "blocks.hpp"
#include "jitter.hpp"
#include "loop_model.hpp"
#include "spice.hpp"

#include <sys/resource.h>

#include <algorithm>
#include <cstdlib>
#include <cmath>
#include <cstdio>
#include <string>

namespace weylock {

namespace {

constexpr std::uint64_t lock_seed = 1;
constexpr double lock_limit = 60e-6;

// Trimmed for the pump fault's rerun at every corner. At ss it reads 2.4% under the full plan.
const JitterPlan jitter_plan{8, 3.618, 12e-9, 12, 5, 10e-9, 18e-9, false};

double cpu_minutes() {
    double seconds = 0;
    for (int who : {RUSAGE_SELF, RUSAGE_CHILDREN}) {
        rusage usage{};
        getrusage(who, &usage);
        seconds += usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
    }
    return seconds / 60;
}

// Every leaf of the library, so the netlist under signoff holds them all
const std::vector<std::string> model_cells{"pfd", "charge_pump", "loop_filter", "vco", "vco_vi", "div2", "divn", "bias", "outbuf",
                                           "mon_dac", "mon_dac_fixed", "mon_cell", "mon_bias", "mon_mux", "mon_latch", "mon_ctrl", "mon_s2d", "mon_d2s", "prescaler"};

void run_model(const model::Parameters& parameters) {
    // Bandwidth and peaking of each band that holds 800 MHz at N=16
    auto bands = model::bands_holding(parameters, 16 * parameters.reference_hz);
    if (bands.empty())
        throw MeasureError("no band holds 800 MHz in the model's tables");
    for (int band : bands) {
        auto point = model::lock_point(parameters, band, 16);
        auto response = model::closed_loop_response(model::linear_loop(parameters, band, 16));
        progress("band " + std::to_string(band) + text(" locks at %.4f V", point.vctrl) +
                 text(" with %.0f MHz/V", point.kvco / 1e6) + text(" and %.2f uA", point.icp * 1e6) +
                 text(": %.3f MHz,", response.bandwidth_hz / 1e6) + text(" %.2f dB", response.peaking_db));
        figure("bandwidth_mhz", response.bandwidth_hz / 1e6);
        figure("peaking_db", response.peaking_db);
    }

    // Lock from reset at every N, with the logic
    for (int n = 10; n <= 20; n += 2) {
        auto result = model::lock_time(parameters, n, lock_seed, lock_limit);
        if (!result.locked) {
            progress("N " + std::to_string(n) + text(" did not lock within %.0f us, printed as that time", lock_limit * 1e6));
        } else if (!result.settled) {
            progress("N " + std::to_string(n) + text(" declared lock at %.2f us", result.time * 1e6) +
                     text(" but its phase error did not settle (spread %.1f ps), printed as the run length", result.spread * 1e12));
            result.time = lock_limit;
        } else {
            progress("N " + std::to_string(n) + text(": lock at %.2f us,", result.time * 1e6) +
                     text(" then %.1f ps mean phase error", result.final_error * 1e12) +
                     text(" within %.1f ps,", result.spread * 1e12) +
                     text(" settled within 5 ps of it at %.2f us", result.settle_time * 1e6));

            // Count the loop as locked once the flag is up and the phase has settled
            result.time = std::max(result.time, result.settle_time);
        }
        figure("lock_time_us", result.time * 1e6);
    }
}

// Lock from reset at N=16, one row a reference cycle, for the datasheet's plot
void write_lock_trace(const model::Parameters& parameters, const std::string& path) {
    model::Loop loop(parameters, lock_seed);
    loop.reset();
    double period = 1 / parameters.reference_hz;
    loop.run(4 * period);
    loop.write_register(model::address_n, 16);

    std::string table = "time_us,band,hold,pfd_en,locked,vctrl_v,frequency_mhz\n";
    while (loop.now() - loop.reset_release() < 30e-6) {
        loop.run(period);
        const auto& controls = loop.controls();
        char row[160];
        std::snprintf(row, sizeof row, "%.4f,%d,%d,%d,%d,%.5f,%.4f\n", (loop.now() - loop.reset_release()) * 1e6,
                      controls.band, controls.hold ? 1 : 0, controls.pfd_en ? 1 : 0, controls.locked ? 1 : 0,
                      loop.vctrl(), loop.vco_hz() / 1e6);
        table += row;
    }
    write_text(path, table);
    progress("wrote " + path);
}

void run_model_bench(const std::string& bench, const std::string& corner, const JitterPlan& plan) {
    Setting setting = setting_for(bench, model_cells, corner);
    progress("model bench at " + setting.corner.name + text(", %.2f V", setting.corner.vdd) +
             text(", %.0f C", setting.corner.temp));

    BlockRuns runs = measure_blocks(setting);
    model::Parameters parameters = runs.parameters;
    parameters.write(setting.folder + "/parameters.txt",
                     "Weylock loop model parameters at " + setting.corner.name + ", written by weylock-bench model");
    progress("parameters in " + setting.folder + "/parameters.txt");

    int miscounts = 0;
    for (const auto& count : runs.divider)
        miscounts += count.correct ? 0 : 1;
    figure("divider_miscounts", miscounts);

    run_model(parameters);
    write_lock_trace(parameters, setting.folder + "/lock_from_reset.csv");

    // Random jitter, an estimate at the slow corner alone
    if (setting.corner.name == "ss") {
        auto estimate = estimate_jitter(setting, parameters, plan);
        figure("jitter_ps", estimate.seconds * 1e12);
    } else {
        progress("jitter is estimated at ss alone, not at " + setting.corner.name);
    }
    progress(text("model bench took %.2f CPU minutes", cpu_minutes()));
}

}  // namespace

void model_bench(const std::string& corner) { run_model_bench("model", corner, jitter_plan); }

void model_full_bench(const std::string& corner) {
    if (std::getenv("SIGNOFF_HEADER"))
        throw MeasureError("model-full runs by hand only");
    run_model_bench("model-full", corner, full_jitter_plan());
}

void model_case_bench(const std::string& corner) {
    if (corner != "tt")
        throw MeasureError("the committed parameter set is the tt corner's");
    Setting setting = setting_for("model-case", model_cells, corner);
    if (!setting.standalone)
        throw MeasureError("model-case writes into tests/cases and runs by hand only");
    progress("parameter set at tt for tests/cases/model_tt.txt");
    BlockRuns runs = measure_blocks(setting);
    std::string path = setting.root + "/tests/cases/model_tt.txt";
    runs.parameters.write(path,
                          "Weylock loop model parameters at tt, generated by build/bin/weylock-bench model-case --corner tt\n"
                          "# The monitor entries are a synthetic chain rising with the code over 700 ps, near the monitor\n"
                          "# bench's at tt, not a measurement. Units are volts, hertz, amperes, ohms, farads and seconds.");
    progress("wrote " + path);
    progress(text("CPU %.2f minutes", cpu_minutes()));
}

}  // namespace weylock
