// Bias bench

#include "benches.hpp"
#include "edges.hpp"
#include "spice.hpp"

#include <cmath>
#include <cstdio>
#include <vector>

namespace weylock {

namespace {

const std::vector<std::string> bias_cells{"bias"};

constexpr double stop = 5e-6;
constexpr double settled_window = 1e-6;
constexpr double icp_nominal = 14e-6;
const std::string leg_current = "@m.xbias.xmst3.msky130_fd_pr__nfet_01v8[id]";
const std::string pull_up_current = "@m.xbias.xmst1.msky130_fd_pr__pfet_01v8[id]";

// Trace scaled into microamperes
Trace microamperes(const Trace& trace) {
    Trace scaled = trace;
    for (auto& value : scaled.value)
        value *= 1e6;
    return scaled;
}

}  // namespace

void bias_bench(const std::string& corner) {
    Setting setting = setting_for("bias", bias_cells, corner);
    progress("bias bench at " + setting.corner.name + text(", %.2f V", setting.corner.vdd) +
             text(", %.0f C", setting.corner.temp) + ", supply ramp of 1 us");

    // Ramp the supply and let the mirror settle
    Deck deck(setting, "bias");
    deck.body("benches/bias.sp");
    deck.control("tran 2n " + std::to_string(stop * 1e6) + "u 0 10n");
    deck.control("wrdata bias.txt i(vicp) i(vivco) i(vimon) v(xbias.start) " + leg_current + " " + pull_up_current);
    deck.run();
    auto table = Waveforms::read(deck.path("bias.txt"));

    // Average each output over the last microsecond
    const double from = stop - settled_window;
    const auto icp = microamperes(table["i(vicp)"]);
    double icp_ua = average(icp, from, stop);
    double ivco_ua = average(table["i(vivco)"], from, stop) * 1e6;
    double imon_ua = average(table["i(vimon)"], from, stop) * 1e6;
    double leg_na = average(table[leg_current], from, stop) * 1e9;
    double start_v = average(table["v(xbias.start)"], from, stop);
    double pull_up_na = std::fabs(average(table[pull_up_current], from, stop)) * 1e9;

    // Refuse a multiplier that stayed in its zero-current state
    if (!(icp_ua > 0.5 * icp_nominal * 1e6))
        throw MeasureError(text("the beta multiplier did not start, Icp %.3f uA", icp_ua));
    auto reached = crossings(icp, 0.9 * icp_ua, Edge::rising, 0.01 * icp_ua);
    if (reached.empty())
        throw MeasureError("Icp never reached 90% of its final value");

    progress(text("start-up node rests at %.3f V", start_v) + text(", its pull-up draws %.1f nA", pull_up_na));
    figure("startup_leg_na", leg_na);
    figure("icp_ua", icp_ua);
    figure("ivco_ua", ivco_ua);
    figure("imon_ua", imon_ua);
    figure("start_time_us", reached.front() * 1e6);
}

}  // namespace weylock
