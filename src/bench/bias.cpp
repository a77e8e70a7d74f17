// Bias bench

#include "benches.hpp"
#include "edges.hpp"
#include "settling.hpp"
#include "spice.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <vector>

namespace weylock {

namespace {

const std::vector<std::string> bias_cells{"bias"};

constexpr double icp_nominal = 14e-6;
constexpr double bias_wait = 2e-6;  // the logic's wait after reset
const std::string leg_current = "@m.xbias.xmst3.msky130_fd_pr__nfet_01v8[id]";
const std::string pull_up_current = "@m.xbias.xmst1.msky130_fd_pr__pfet_01v8[id]";

struct Ramp {
    const char* name;
    double length;
    double largest_step;
};

}  // namespace

void bias_bench(const std::string& corner) {
    Setting setting = setting_for("bias", bias_cells, corner);
    progress("bias bench at " + setting.corner.name + text(", %.2f V", setting.corner.vdd) +
             text(", %.0f C", setting.corner.temp));
    const Ramp ramps[] = {{"fast", 1e-6, 10e-9}, {"slow", 1e-3, 1e-6}};

    // Take the steady currents at the full supply, then ramp the supply from zero
    Deck deck(setting, "bias");
    deck.body("benches/bias.sp");
    deck.control("op");
    deck.control("let steady_icp = i(vicp)");
    deck.control("let steady_ivco = i(vivco)");
    deck.control("let steady_imon = i(vimon)");
    deck.control("let steady_leg = " + leg_current);
    deck.control("let steady_pull_up = " + pull_up_current);
    deck.control("let steady_start = v(xbias.start)");
    deck.control("print steady_icp steady_ivco steady_imon steady_leg steady_pull_up steady_start");
    for (const auto& ramp : ramps) {
        double stop = ramp.length + bias_wait + 2 * ramp.largest_step;
        deck.control("alterparam ramp=" + number_text(ramp.length));
        deck.control("reset");
        deck.control("tran " + number_text(ramp.largest_step / 5) + " " + number_text(stop) + " 0 " +
                     number_text(ramp.largest_step));
        deck.control("wrdata bias_" + std::string(ramp.name) + ".txt i(vicp)");
    }
    auto values = measured(deck.run());

    // Refuse a multiplier that rests in its zero-current state
    double icp = measured(values, "steady_icp");
    if (!(icp > 0.5 * icp_nominal))
        throw MeasureError(text("the beta multiplier did not start at the full supply, Icp %.3f uA", icp * 1e6));
    progress(text("steady Icp %.2f uA", icp * 1e6) +
             text(", start-up node at %.3f V", measured(values, "steady_start")) +
             text(", its pull-up draws %.1f nA", std::fabs(measured(values, "steady_pull_up")) * 1e9));

    // Compare Icp with its steady value at the end of the bias wait
    double worst = 0;
    for (const auto& ramp : ramps) {
        auto table = Waveforms::read(deck.path("bias_" + std::string(ramp.name) + ".txt"));
        double error = start_error(table["i(vicp)"], ramp.length + bias_wait, icp);
        worst = std::max(worst, error);
        std::string length = ramp.length < 1e-4 ? text("%g us", ramp.length * 1e6) : text("%g ms", ramp.length * 1e3);
        progress("supply ramp of " + length + text(": Icp %.3g%% from steady 2 us after the ramp", 100 * error));
    }

    // Time the start on the fast ramp
    auto fast = Waveforms::read(deck.path("bias_fast.txt"));
    auto reached = crossings(fast["i(vicp)"], 0.9 * icp, Edge::rising, 0.01 * icp);
    if (reached.empty())
        throw MeasureError("Icp never reached 90% of its steady value");

    figure("startup_leg_na", measured(values, "steady_leg") * 1e9);
    figure("icp_ua", icp * 1e6);
    figure("ivco_ua", measured(values, "steady_ivco") * 1e6);
    figure("imon_ua", measured(values, "steady_imon") * 1e6);
    figure("start_time_us", reached.front() * 1e6);
    figure("start_error_pct", 100 * worst);
}

}  // namespace weylock
