// Monitor bench

#include "benches.hpp"
#include "count_search.hpp"
#include "edges.hpp"
#include "loop_model.hpp"
#include "monitor.hpp"
#include "monitor_decks.hpp"
#include "settling.hpp"
#include "spice.hpp"

#include <sys/resource.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <future>
#include <set>
#include <sstream>
#include <vector>

namespace weylock {

const std::vector<std::string> monitor_cells{"mon_dac", "mon_dac_fixed", "mon_cell", "mon_bias", "mon_mux",   "mon_latch",
                                             "mon_ctrl", "mon_s2d",  "mon_d2s",  "prescaler", "bias"};

namespace {

constexpr double period = monitor_period;
constexpr double first_edge = monitor_first_edge;
constexpr double sigma_true = 10e-12;
constexpr int sweep_codes = 16;
constexpr int set_size = 32;
constexpr double slope_tolerance = 0.05;
constexpr int probes_a_round = 3;
constexpr int settling_from_rest = 3;
constexpr std::uint64_t logic_seed = 1;

double cpu_minutes() {
    struct rusage used;
    getrusage(RUSAGE_CHILDREN, &used);
    return (used.ru_utime.tv_sec + used.ru_stime.tv_sec + 1e-6 * (used.ru_utime.tv_usec + used.ru_stime.tv_usec)) / 60;
}

// Displacements in seconds, from the committed set
std::vector<double> displacement_set(const Setting& setting) {
    std::string path = setting.root + "/tests/cases/monitor_displacements.txt";
    std::ifstream file(path);
    if (!file)
        throw MeasureError("cannot read " + path);
    std::vector<double> values;
    int count = 0;
    for (std::string line; std::getline(file, line);) {
        ++count;
        line.erase(line.find_last_not_of(" \t\r") + 1);
        if (line.empty() || line[0] == '#')
            continue;
        values.push_back(parse_number(line, path + ":" + std::to_string(count)) * 1e-12);
    }
    if (values.size() != set_size)
        throw MeasureError(path + " must hold 32 displacements, not " + std::to_string(values.size()));
    double mean = 0, variance = 0;
    for (double value : values)
        mean += value / values.size();
    for (double value : values)
        variance += (value - mean) * (value - mean) / values.size();
    if (std::fabs(mean) > 1e-15 || std::fabs(std::sqrt(variance) - sigma_true) > 1e-15)
        throw MeasureError(path + " is not a set of mean 0 and sigma 10 ps");
    return values;
}

}  // namespace

Deck monitor_deck(const Setting& setting, const std::string& name) {
    Deck deck(setting, name);
    deck.include("circuits/monitor.spice");
    deck.body("benches/monitor.sp");
    return deck;
}

// Code bits as levels that the control block sets before each run
void code_sources(Deck& deck) {
    for (int bit = 0; bit < 7; ++bit)
        deck.line("vd" + std::to_string(bit) + " sd" + std::to_string(bit) + " 0 dc 0");
}

// Set the code bits for the next run from a code or a control expression. Altering the sources
// keeps the expanded circuit, where alterparam and reset would expand the kit's models again.
void select_code(Deck& deck, const std::string& code, double vdd) {
    for (int bit = 0; bit < 7; ++bit) {
        std::string weight = std::to_string(1 << bit), twice = std::to_string(2 << bit);
        deck.control("let level = " + number_text(vdd) + " * (floor((" + code + ") / " + weight + ") - 2 * floor((" +
                     code + ") / " + twice + "))");
        deck.control("alter vd" + std::to_string(bit) + " = level");
    }
}

// Code bits that step to the next code half a period before each block of cycles
void stepped_code(Deck& deck, const std::vector<int>& codes, const std::vector<int>& starts, double vdd) {
    for (int bit = 0; bit < 7; ++bit) {
        std::ostringstream pwl;
        pwl.precision(15);
        pwl << "vd" << bit << " sd" << bit << " 0 pwl(0 " << vdd * ((codes[0] >> bit) & 1);
        for (std::size_t i = 1; i < codes.size(); ++i) {
            double change = first_edge + starts[i] * period - 0.5 * period;
            pwl << " " << change << " " << vdd * ((codes[i - 1] >> bit) & 1) << " " << change + 100e-12 << " "
                << vdd * ((codes[i] >> bit) & 1);
        }
        pwl << ")";
        deck.line(pwl.str());
    }
}

// Divider output source that crosses mid-swing at each reference edge plus its offset
std::string divider_source(const std::vector<double>& offsets, double vdd) {
    std::ostringstream pwl;
    pwl.precision(15);
    pwl << "vfdivs fdivs 0 pwl(0 0";

    // Fall with the reference, so both chains settle from one burst of edges and not two
    for (std::size_t k = 0; k < offsets.size(); ++k) {
        double edge = first_edge - 50e-12 + k * period + offsets[k];
        double fall = first_edge - 50e-12 + k * period + 0.5 * period;
        pwl << " " << edge << " 0 " << edge + 100e-12 << " " << vdd;
        pwl << " " << fall << " " << vdd << " " << fall + 100e-12 << " 0";
    }
    pwl << ")";
    return pwl.str();
}

// Binary search for the first code at which the latch reads one, as the logic's coarse search does
Deck coarse_deck(const Setting& setting, double mean, const std::string& name) {
    const double vdd = setting.corner.vdd;
    Deck deck = monitor_deck(setting, name);
    code_sources(deck);
    deck.line(divider_source(std::vector<double>(4, mean), vdd));
    deck.line(".save v(q)");
    std::string sample = std::to_string((first_edge + 3 * period - 1e-9) * 1e9) + "n";

    // Keep results in control variables, which outlive each analysis's plot
    auto run_at = [&](const std::string& code, const std::string& into) {
        select_code(deck, code, vdd);
        deck.control("tran 5p " + std::to_string((first_edge + 3 * period) * 1e9) + "n 0 200p");
        deck.control("meas tran " + into + " find v(q) at=" + sample);
        deck.control("set " + into + " = \"$&" + into + "\"");
    };
    const std::string half = std::to_string(0.5 * vdd);
    run_at("0", "q_first");
    run_at(std::to_string(highest_monitor_code), "q_last");
    deck.control("set low = 0");
    deck.control("set high = " + std::to_string(highest_monitor_code));
    deck.control("while $high - $low > 1");
    deck.control("let middle = floor(($low + $high) / 2)");
    deck.control("set middle = \"$&middle\"");
    run_at("$middle", "q_middle");
    deck.control("if ($q_middle > " + half + ")");
    deck.control("set high = \"$middle\"");
    deck.control("else");
    deck.control("set low = \"$middle\"");
    deck.control("end");
    deck.control("end");
    deck.control("echo \"search_first = $q_first\"");
    deck.control("echo \"search_last = $q_last\"");
    deck.control("echo \"search_high = $high\"");
    return deck;
}

MonitorSearch coarse_result(const Setting& setting, const std::string& log, double mean) {
    const double vdd = setting.corner.vdd;
    auto values = measured(log);
    bool first = measured(values, "search_first") > 0.5 * vdd;
    bool last = measured(values, "search_last") > 0.5 * vdd;
    if (first == last)
        throw MeasureError(text("out of range: the code range does not reach the edge at a mean of %+.0f ps", mean * 1e12));
    if (first)
        throw MeasureError("the latch reads one at code 0 and zero at code 127, where the logic's sweep needs the ones "
                           "to rise with the code");
    return {int(std::lround(measured(values, "search_high")))};
}

namespace {

using Search = MonitorSearch;

// Ring period at each code, from the prescaler output as the logic counts it
class Calibration {
public:
    // Run lengths in ring periods of the guess. The prescaler has no reset, so each run starts it
    // from the state just before its output rises, and its first rising edge follows the ring's
    // first rising edge. The run then holds one whole prescaler period of 16 ring periods. A run
    // that still shows none is repeated over the long length, which holds one from any state.
    static constexpr double length = 18.5;
    static constexpr double long_length = 34;

    Calibration(const Setting& setting, const std::vector<int>& codes, const std::vector<double>& guesses,
                const std::string& name, double periods = length)
        : setting_(setting), codes_(codes), name_(name), deck_(monitor_deck(setting, name)) {
        const double vdd = setting.corner.vdd;
        code_sources(deck_);
        deck_.line("vfdivs fdivs 0 0");
        deck_.param("cal", 1);
        deck_.line(".save v(xmon.ring) v(mon_clk)");

        // Hold every toggle stage high through the operating point, so the first rising edge
        // of the ring carries through all four and raises the output
        std::string state = ".ic";
        for (const char* stage : {"q1", "q2", "s3", "s4"})
            state += " v(xmon.xpre." + std::string(stage) + ")=" + number_text(vdd);
        deck_.line(state);

        // Run each code from its operating point at 50 time steps a ring period
        for (std::size_t i = 0; i < codes.size(); ++i) {
            stops_.push_back(start + periods * guesses[i]);
            select_code(deck_, std::to_string(codes[i]), vdd);
            deck_.control("tran 5p " + std::to_string(stops_[i] * 1e9) + "n 0 " +
                          std::to_string(guesses[i] / 50 * 1e12) + "p");
            deck_.control("wrdata " + file(i) + " v(xmon.ring) v(mon_clk)");
        }
    }

    void run() const { deck_.run(); }

    // Ring period at each code, or NaN where the run shows no whole prescaler period. Each
    // whole period must hold exactly 16 ring periods.
    std::vector<double> found() const {
        const double vdd = setting_.corner.vdd;
        std::vector<double> periods;
        for (std::size_t i = 0; i < codes_.size(); ++i) {
            auto table = Waveforms::read(deck_.path(file(i)));
            auto clock = window(crossings(table["v(mon_clk)"], 0.5 * vdd, Edge::rising), start, stops_[i]);
            auto ring = window(crossings(table["v(xmon.ring)"], 0.5 * vdd, Edge::rising), start, stops_[i]);
            if (clock.size() < 2) {
                periods.push_back(NAN);
                continue;
            }
            double divided = mean_period(clock) / 16.0;
            double direct = mean_period(ring);
            if (std::fabs(divided / direct - 1) > 0.01)
                throw MeasureError("at code " + std::to_string(codes_[i]) + " the prescaler output is " +
                                   text("%.2f ring periods, not 16", 16.0 * divided / direct));
            periods.push_back(divided);
        }
        return periods;
    }

private:
    // The ring starts when cal rises, 2.1 ns into each run
    static constexpr double start = 2.1e-9;
    std::string file(std::size_t i) const { return name_ + "_" + std::to_string(i) + ".txt"; }

    const Setting& setting_;
    std::vector<int> codes_;
    std::string name_;
    Deck deck_;
    std::vector<double> stops_;
};

// Fill the codes whose run showed no whole prescaler period from long runs
std::vector<double> completed(const Setting& setting, const std::vector<int>& codes, const std::vector<double>& guesses,
                              std::vector<double> periods, const std::string& name) {
    std::vector<int> missing_codes;
    std::vector<double> missing_guesses;
    for (std::size_t i = 0; i < codes.size(); ++i)
        if (std::isnan(periods[i])) {
            missing_codes.push_back(codes[i]);
            missing_guesses.push_back(guesses[i]);
        }
    if (missing_codes.empty())
        return periods;
    progress("  " + std::to_string(missing_codes.size()) +
             " calibration runs showed no whole prescaler period and run again longer");
    Calibration again(setting, missing_codes, missing_guesses, name, Calibration::long_length);
    again.run();
    auto found = again.found();
    for (std::size_t i = 0, k = 0; i < codes.size(); ++i) {
        if (!std::isnan(periods[i]))
            continue;
        if (std::isnan(found[k]))
            throw MeasureError("at code " + std::to_string(codes[i]) + " the prescaler gave no whole period");
        periods[i] = found[k++];
    }
    return periods;
}

// Blocks of reference cycles, one block a code, the first cycle of each for settling
class Replay {
public:
    Replay(const Setting& setting, const std::vector<int>& codes, const std::vector<std::vector<double>>& offsets,
           const std::string& name, bool timing)
        : setting_(setting), codes_(codes), offsets_(offsets), name_(name), deck_(monitor_deck(setting, name)) {
        if (codes.empty() || offsets.size() != codes.size())
            throw MeasureError("a replay needs one block of cycles a code");
        std::vector<double> edges;
        for (const auto& block : offsets) {
            if (block.empty())
                throw MeasureError("a replay block holds no cycle");
            starts_.push_back(int(edges.size()));
            edges.insert(edges.end(), block.begin(), block.end());
        }
        const double vdd = setting.corner.vdd;
        stepped_code(deck_, codes, starts_, vdd);
        deck_.line(divider_source(edges, vdd));
        std::string saved = timing ? " v(xmon.clk) v(xmon.d) v(xmon.db)" : "";
        deck_.line(".save v(q)" + saved);

        // Decisions hold from one clock edge to the next, so a 1 ns step keeps every one
        double stop = first_edge + (edges.size() + 1) * period;
        deck_.control("tran 5p " + std::to_string(stop * 1e9) + "n 0 1n");
        deck_.control("wrdata " + name + ".txt v(q)" + saved);
    }

    void run() const { deck_.run(); }

    // Latch decisions, read just before the next reference edge as the logic does
    std::vector<std::vector<bool>> decisions() {
        read();
        const double vdd = setting_.corner.vdd;
        const auto& q = table_["v(q)"];
        std::vector<std::vector<bool>> found(codes_.size());
        for (std::size_t i = 0; i < codes_.size(); ++i)
            for (std::size_t k = 0; k < offsets_[i].size(); ++k) {
                double time = first_edge + (starts_[i] + k + 1) * period - 1e-9;
                found[i].push_back(average(q, time - 50e-12, time) > 0.5 * vdd);
            }
        return found;
    }

    // Clock lead over the data edge in each cycle after the first of each block, with the
    // displacement taken out
    std::vector<std::vector<double>> skews() {
        read();
        const double vdd = setting_.corner.vdd;
        Trace difference = table_["v(xmon.d)"];
        const auto& inverse = table_["v(xmon.db)"].value;
        for (std::size_t n = 0; n < difference.value.size(); ++n)
            difference.value[n] -= inverse[n];
        auto clock = crossings(table_["v(xmon.clk)"], 0.5 * vdd, Edge::rising);
        auto data = crossings(difference, 0.0, Edge::rising);
        auto next = [](const std::vector<double>& edges, double from, double to) {
            auto found = std::lower_bound(edges.begin(), edges.end(), from);
            if (found == edges.end() || *found > to)
                throw MeasureError("a clock or data edge is missing from the replay");
            return *found;
        };
        std::vector<std::vector<double>> found(codes_.size());
        for (std::size_t i = 0; i < codes_.size(); ++i)
            for (std::size_t k = 1; k < offsets_[i].size(); ++k) {
                double reference = first_edge + (starts_[i] + k) * period;
                double offset = offsets_[i][k];
                found[i].push_back(next(clock, reference, reference + 0.5 * period) -
                                   next(data, reference + offset - 1e-9, reference + 0.5 * period) + offset);
            }
        return found;
    }

private:
    void read() {
        if (table_.size() == 0)
            table_ = Waveforms::read(deck_.path(name_ + ".txt"));
    }

    const Setting& setting_;
    std::vector<int> codes_;
    std::vector<std::vector<double>> offsets_;
    std::string name_;
    Deck deck_;
    std::vector<int> starts_;
    Waveforms table_;
};

// Run two lanes of decks at once, one ngspice process at a time in each
template <typename First, typename Second>
void side_by_side(const First& first, const Second& second) {
    auto other = std::async(std::launch::async, second);
    try {
        first();
    } catch (...) {
        other.wait();
        throw;
    }
    other.get();
}

// Ones and the clock lead in each cycle read at each code of one lane
struct Counted {
    std::vector<int> ones;
    std::vector<std::vector<LeadSample>> leads;
    int cycles = 0;
};

// Count the ones at each code by bisection over the displacement set, in rounds of replay that
// hold a settling cycle and up to three read edges a code. The latch reads one for a data edge
// ahead of its clock, so the ones are the earliest edges. Each round starts from its operating
// point, after which the data path's first edge came about 20 ps late and its second about
// 10 ps early at ss, so the round's first code settles for three cycles.
Counted count_ones(const Setting& setting, const std::vector<int>& codes, const std::vector<double>& displacements,
                   double mean, const std::string& name) {
    std::vector<CountSearch> searches(codes.size(), CountSearch(displacements, true));
    Counted counted;
    counted.leads.resize(codes.size());
    for (int round = 1;; ++round) {
        // Gather the next edges of every undecided code
        std::vector<std::size_t> open;
        std::vector<int> round_codes;
        std::vector<std::vector<std::size_t>> probes;
        std::vector<std::vector<double>> offsets;
        std::vector<std::size_t> settling;
        for (std::size_t i = 0; i < codes.size(); ++i) {
            auto next = searches[i].next(probes_a_round);
            if (next.empty())
                continue;
            open.push_back(i);
            round_codes.push_back(codes[i]);
            probes.push_back(next);
            settling.push_back(offsets.empty() ? settling_from_rest : 1);
            offsets.emplace_back(settling.back(), mean);
            for (std::size_t index : next)
                offsets.back().push_back(mean + displacements[index]);
        }
        if (open.empty())
            break;
        if (round > set_size)
            throw MeasureError("the count search is still undecided after " + std::to_string(set_size) + " rounds");

        // Replay them and record what the latch read
        Replay replay(setting, round_codes, offsets, name + "_" + std::to_string(round), true);
        replay.run();
        auto bits = replay.decisions();
        auto lead = replay.skews();
        for (std::size_t j = 0; j < open.size(); ++j) {
            for (std::size_t k = 0; k < probes[j].size(); ++k) {
                searches[open[j]].record(probes[j][k], bits[j][settling[j] + k]);
                counted.leads[open[j]].push_back({displacements[probes[j][k]], lead[j][settling[j] - 1 + k]});
            }
            counted.cycles += int(offsets[j].size());
        }
    }

    for (const auto& search : searches)
        counted.ones.push_back(search.count());
    return counted;
}

struct Recovered {
    double sigma;
    double step;
    int logic_points;     // points that the logic's sweep presented
    double logic_sigma;   // NaN unless the sweep presented every point and ended done
};

// The shipped logic's sweep in the loop model, around a monitor model of this corner. The chain's
// delay and the ring's period at each code are the transistor chain's, and the latch reads one
// for an edge ahead of the threshold where the coarse search saw the undisplaced edge turn over.
// The committed tt parameter set of the loop has only to lock. The latch gets the displacement
// set in turn, so a count of 128 cycles holds every displacement four times.
Recovered logic_sweep(const Setting& setting, const std::vector<double>& displacements, double mean,
                      const ChainDelay& chain, double turnover, Recovered recovered) {
    auto parameters = model::Parameters::read(setting.root + "/tests/cases/model_tt.txt");
    for (int code = 0; code <= highest_monitor_code; ++code) {
        parameters.chain_delay[code] = chain.delay(code);
        parameters.ring_period[code] = 2 * chain.delay(code);
    }
    parameters.fixed_delay = turnover - mean;
    parameters.write(setting.folder + "/logic_sweep_parameters.txt",
                     "Loop model of the logic's sweep: tt loop, monitor from the monitor bench at " + setting.corner.name);
    auto sweep = model::monitor_sweep(parameters, mean, displacements, logic_seed);
    if (!sweep.locked)
        throw MeasureError("the loop model did not lock before the logic's sweep");
    if (!sweep.finished)
        throw MeasureError("the logic's sweep was still busy 1 ms after its start");

    std::string listed;
    for (const auto& point : sweep.points)
        listed += " " + std::to_string(point.code) + ":" + std::to_string(point.ones);
    char status[8];
    std::snprintf(status, sizeof status, "0x%02x", unsigned(sweep.status));
    progress("  logic's sweep: STATUS " + std::string(status) + ", " + std::to_string(sweep.points.size()) +
             " points (code:ones)" + listed + text(", %.0f us", sweep.time * 1e6));
    recovered.logic_points = int(sweep.points.size());
    recovered.logic_sigma = NAN;
    bool whole = (sweep.status & model::status_done) && !(sweep.status & (model::status_cal_error |
                                                                         model::status_range_flag | model::status_aborted));
    if (!whole || sweep.points.size() != std::size_t(sweep_codes)) {
        progress("  the logic's sweep presented no whole distribution");
        return recovered;
    }

    // Differentiate on the chain's delays, one point a code
    std::vector<int> codes, ones;
    for (const auto& point : sweep.points) {
        codes.push_back(point.code);
        ones.push_back(point.ones);
    }
    auto cdf = sweep_points(codes, ones, model::monitor_cycles, chain);
    auto distribution = differentiate(cdf, model::monitor_cycles);
    progress(text("  logic's sweep recovers sigma %.2f ps", distribution.sigma * 1e12) +
             text(", mean error %+.2f ps", (distribution.mean - turnover) * 1e12) + ", on " +
             std::to_string(cdf.size()) + " distinct codes");
    recovered.logic_sigma = distribution.sigma;
    return recovered;
}

struct Plateaus {
    int low, high;
};

// Widen the stride from the centre until the earliest or latest edge sits on a plateau
Plateaus find_plateaus(const Setting& setting, const Search& search, double mean, double earliest, double latest,
                       const std::string& tag) {
    // The zeros plateau below the centre holds the earliest edge late, the ones plateau above
    // it the latest edge early
    auto settled = [&](int code, const std::vector<bool>& bits) {
        return code >= search.centre ? bool(bits[2]) : !bits[1];
    };
    auto probe = [&](const std::vector<int>& codes, const std::string& name) {
        std::vector<std::vector<double>> offsets(codes.size(), {mean, mean + earliest, mean + latest});
        Replay replay(setting, codes, offsets, name, false);
        replay.run();
        return replay.decisions();
    };

    // Try sixteen codes about the centre first. Each end runs from its own operating point,
    // as the sweep's first code does, so that no slow bias step decides it.
    int first = std::clamp(search.centre - sweep_codes / 2, 0, highest_monitor_code + 1 - sweep_codes);
    int last = first + sweep_codes - 1;
    std::vector<std::vector<double>> extremes{{mean, mean + earliest, mean + latest}};
    Replay below(setting, {first}, extremes, tag + "_first", false);
    Replay above(setting, {last}, extremes, tag + "_last", false);
    side_by_side([&] { below.run(); }, [&] { above.run(); });
    if (settled(first, below.decisions()[0]) && settled(last, above.decisions()[0]))
        return {first, last};
    progress("  codes " + std::to_string(first) + " and " + std::to_string(last) +
             " do not both sit on the plateaus, so the search widens");

    // Probe both sides at strides of 2, 4, 8 and on to the chain's ends
    std::vector<int> codes;
    for (int stride = 2;; stride *= 2) {
        int below = std::max(0, search.centre - stride), above = std::min(highest_monitor_code, search.centre - 1 + stride);
        codes.push_back(below);
        codes.push_back(above);
        if (below == 0 && above == highest_monitor_code)
            break;
    }
    std::sort(codes.begin(), codes.end());
    codes.erase(std::unique(codes.begin(), codes.end()), codes.end());
    auto bits = probe(codes, tag + "_plateaus");

    // Bracket each plateau's edge between the last code off it and the first on it
    int low_on = -1, high_on = -1;
    for (std::size_t i = codes.size(); i-- > 0;)
        if (codes[i] < search.centre && settled(codes[i], bits[i])) {
            low_on = codes[i];
            break;
        }
    for (std::size_t i = 0; i < codes.size(); ++i)
        if (codes[i] >= search.centre && settled(codes[i], bits[i])) {
            high_on = codes[i];
            break;
        }
    if (low_on < 0 || high_on < 0)
        throw MeasureError(text("out of range: a plateau of the distribution at %+.0f ps lies past the chain's end",
                                mean * 1e12));
    auto nearest_off = [&](int on, int direction) {
        int off = search.centre - (direction < 0 ? 1 : 0);
        for (int code : codes)
            if ((code - on) * direction < 0 && (code - off) * direction > 0)
                off = code;
        return off;
    };
    int low_off = nearest_off(low_on, -1), high_off = nearest_off(high_on, 1);

    // Refine each bracket with up to eight codes
    std::vector<int> inner;
    for (auto [from, to] : {std::pair{low_on, low_off}, std::pair{high_off, high_on}}) {
        int stride = std::max(1, (to - from + 7) / 8);
        for (int code = from + stride; code < to; code += stride)
            inner.push_back(code);
    }
    if (!inner.empty()) {
        auto refined = probe(inner, tag + "_refine");
        for (std::size_t i = 0; i < inner.size(); ++i) {
            if (!settled(inner[i], refined[i]))
                continue;
            if (inner[i] < search.centre)
                low_on = std::max(low_on, inner[i]);
            else
                high_on = std::min(high_on, inner[i]);
        }
    }
    return {low_on, high_on};
}

// Known set, the monitor's cumulative points and its Gaussian fit on one displacement axis,
// for the datasheet's plot
void write_distribution(const std::string& path, std::vector<double> displacements, const std::vector<CdfPoint>& cdf,
                        const EdgeDistribution& distribution, double turnover) {
    std::string table = "kind,displacement_ps,share\n";
    auto row = [&](int kind, double displacement, double share) {
        char line[80];
        std::snprintf(line, sizeof line, "%d,%.3f,%.5f\n", kind, displacement * 1e12, share);
        table += line;
    };
    std::sort(displacements.begin(), displacements.end());
    for (std::size_t k = 0; k < displacements.size(); ++k) {
        row(0, displacements[k], double(k) / displacements.size());
        row(0, displacements[k], double(k + 1) / displacements.size());
    }
    for (const auto& point : cdf)
        row(1, point.delay - turnover, point.share);
    for (int k = -40; k <= 40; ++k) {
        double displacement = distribution.mean - turnover + k * 0.1 * distribution.sigma;
        row(2, displacement, 0.5 * std::erfc(-k * 0.1 / std::sqrt(2.0)));
    }
    write_text(path, table);
}

Recovered measure_at(const Setting& setting, const std::vector<double>& displacements, double mean,
                     const std::string& tag, const std::string& coarse_log, const std::vector<double>& span_periods) {
    // Find the 50% code and both plateaus
    auto search = coarse_result(setting, coarse_log, mean);
    progress("  coarse search ends at code " + std::to_string(search.centre));
    double earliest = *std::min_element(displacements.begin(), displacements.end());
    double latest = *std::max_element(displacements.begin(), displacements.end());
    auto plateaus = find_plateaus(setting, search, mean, earliest, latest, tag);
    progress("  plateaus reached at codes " + std::to_string(plateaus.low) + " and " + std::to_string(plateaus.high));

    // Spread 16 codes from plateau to plateau
    int low = plateaus.low, high = plateaus.high;
    while (high - low < sweep_codes - 1) {
        if (low > 0)
            --low;
        if (high - low < sweep_codes - 1 && high < highest_monitor_code)
            ++high;
    }
    std::vector<int> codes;
    for (int i = 0; i < sweep_codes; ++i)
        codes.push_back(low + int(std::lround(double(i) * (high - low) / (sweep_codes - 1))));
    progress("  sweep from code " + std::to_string(codes.front()) + " to " + std::to_string(codes.back()));

    // Calibrate and count the ones in two lanes of eight codes each, so that no ngspice run
    // holds a core for the whole sweep. Every replay round starts from its own operating point,
    // and the first cycle of each block settles it.
    std::vector<double> guesses;
    for (int code : codes)
        guesses.push_back(1.03 * (span_periods[0] + (span_periods[1] - span_periods[0]) * code / highest_monitor_code));
    const std::size_t half = codes.size() / 2;
    auto lower = [&](const auto& all) { return std::vector(all.begin(), all.begin() + half); };
    auto upper = [&](const auto& all) { return std::vector(all.begin() + half, all.end()); };
    Calibration calibration_low(setting, lower(codes), lower(guesses), tag + "_cal_low");
    Calibration calibration_high(setting, upper(codes), upper(guesses), tag + "_cal_high");
    Counted counted_low, counted_high;
    side_by_side([&] {
            calibration_low.run();
            counted_low = count_ones(setting, lower(codes), displacements, mean, tag + "_sample_low");
        },
        [&] {
            calibration_high.run();
            counted_high = count_ones(setting, upper(codes), displacements, mean, tag + "_sample_high");
        });
    std::string listed;
    for (int count : counted_low.ones)
        listed += " " + std::to_string(count);
    for (int count : counted_high.ones)
        listed += " " + std::to_string(count);
    progress("  ones at each code:" + listed + ", from " +
             std::to_string(counted_low.cycles + counted_high.cycles) + " replay cycles");
    auto periods = calibration_low.found();
    for (double found : calibration_high.found())
        periods.push_back(found);
    periods = completed(setting, codes, guesses, periods, tag + "_cal_long");
    DelayFit fit(codes, periods);

    // Place the ones at each code on its delay, which must rise with the code as the sweep's ones do
    if (fit.direction() < 0)
        throw MeasureError("the calibrated delay falls with the code, where the logic's sweep needs it to rise");
    auto ones = counted_low.ones;
    ones.insert(ones.end(), counted_high.ones.begin(), counted_high.ones.end());
    std::vector<CdfPoint> cdf;
    for (std::size_t i = 0; i < codes.size(); ++i)
        cdf.push_back({fit.delay(codes[i]), double(ones[i]) / set_size});
    auto distribution = differentiate(cdf, set_size);

    // Check the calibrated delay against the clock lead over the data edge in the replay. The
    // search reads early edges at low codes and late ones at high codes, and the data crossing
    // moves a little with the displacement, so each code's lead is taken at the undisplaced edge.
    auto leads = counted_low.leads;
    leads.insert(leads.end(), counted_high.leads.begin(), counted_high.leads.end());
    auto skews = undisplaced_leads(leads);
    double mean_delay = 0, mean_skew = 0;
    for (std::size_t i = 0; i < codes.size(); ++i) {
        mean_delay += fit.delay(codes[i]) / codes.size();
        mean_skew += skews[i] / codes.size();
    }
    double covariance = 0, variance = 0;
    for (std::size_t i = 0; i < codes.size(); ++i) {
        double delay = fit.delay(codes[i]) - mean_delay;
        covariance += delay * (skews[i] - mean_skew);
        variance += delay * delay;
    }
    double slope = covariance / variance;
    if (!(std::fabs(slope - 1) <= slope_tolerance))
        throw MeasureError(text("the calibrated delay moves %.3f times the clock lead across the sweep", slope));

    // The undisplaced edge turns over between the coarse search's last two codes, which places
    // the set's own mean on the delay axis. The latch still takes data that comes a little after
    // its clock, so the clock lead alone would misplace it by that aperture.
    double turnover = 0.5 * (fit.delay(search.centre - 1) + fit.delay(search.centre));
    double step = std::fabs(fit.step(search.centre));
    double aperture = mean - (turnover + mean_skew - mean_delay);
    progress(text("  clock lead moves %.3f times the calibrated delay", slope) +
             text(", latch aperture %.1f ps", aperture * 1e12));
    progress(text("  recovered sigma %.2f ps", distribution.sigma * 1e12) + text(", step %.2f ps a code", step * 1e12) +
             text(", mean error %+.2f ps", (distribution.mean - turnover) * 1e12));
    check_mean(distribution, turnover, 1.5 * step);
    write_distribution(setting.folder + "/" + tag + "_distribution.csv", displacements, cdf, distribution, turnover);
    ChainDelay chain(codes, periods, span_periods[0], span_periods[1]);
    return logic_sweep(setting, displacements, mean, chain, turnover, {distribution.sigma, step, 0, NAN});
}

// Delays at code 64 with the monitor's supply moved by -18 and +18 mV, the bias held
class SupplyRun {
public:
    static constexpr double shift = 18e-3;

    explicit SupplyRun(const Setting& setting) : setting_(setting), deck_(setting, "monitor_supply") {
        deck_.include("circuits/monitor.spice");
        deck_.body("benches/monitor_supply.sp");
        for (int side = 0; side < 2; ++side) {
            deck_.control("alterparam shift=" + number_text(side ? shift : -shift));
            deck_.control("reset");
            deck_.control("tran 5p " + number_text(stop * 1e9) + "n 0 5p");
            deck_.control("wrdata " + file(side) + " v(ref) v(xmon.clk) v(xmon.v0p) v(xmon.v0n) v(xmon.v5p) v(xmon.v5n)");
        }
    }

    void run() const { deck_.run(); }

    struct Delays {
        double chain;  // v0 to v5, the five cells of the variable chain
        double path;   // ref to the latch clock
    };

    // Delays of the first reference edge, below and then above the corner's supply
    std::vector<Delays> delays() const {
        std::vector<Delays> found;
        for (int side = 0; side < 2; ++side) {
            auto table = Waveforms::read(deck_.path(file(side)));
            double middle = 0.5 * (setting_.corner.vdd + (side ? shift : -shift));
            auto difference = [&](const std::string& cell) {
                Trace trace = table["v(xmon." + cell + "p)"];
                const auto& inverse = table["v(xmon." + cell + "n)"].value;
                for (std::size_t n = 0; n < trace.value.size(); ++n)
                    trace.value[n] -= inverse[n];
                return window(crossings(trace, 0.0, Edge::rising), 0, stop);
            };
            auto reference = window(crossings(table["v(ref)"], middle, Edge::rising), 0, stop);
            auto clock = crossings(table["v(xmon.clk)"], middle, Edge::rising);
            if (reference.size() != 1)
                throw MeasureError("the supply run shows " + std::to_string(reference.size()) + " reference edges, not 1");
            found.push_back({mean_delay(difference("v0"), difference("v5"), 0.5 * period),
                             mean_delay(reference, clock, 0.5 * period)});
        }
        return found;
    }

private:
    // The deck's one reference edge crosses mid-swing at 2 ns, after a settled operating point
    static constexpr double stop = 8e-9;
    std::string file(int side) const { return side ? "monitor_supply_high.txt" : "monitor_supply_low.txt"; }

    const Setting& setting_;
    Deck deck_;
};

// Delay change over the 36 mV between the two supplies, in seconds per volt
double supply_sensitivity(const SupplyRun& run) {
    auto found = run.delays();
    double chain = (found[1].chain - found[0].chain) / (2 * SupplyRun::shift);
    double path = (found[1].path - found[0].path) / (2 * SupplyRun::shift);
    progress(text("variable chain at code 64: %.1f ps", found[0].chain * 1e12) +
             text(" to %.1f ps", found[1].chain * 1e12) + text(", %+.4f ps/mV", chain * 1e9) +
             text(" or %+.4f ps/mV a cell", chain / 5 * 1e9));
    progress(text("reference to latch clock: %.1f ps", found[0].path * 1e12) + text(" to %.1f ps", found[1].path * 1e12) +
             text(", %+.4f ps/mV", path * 1e9));
    return std::fabs(chain);
}

}  // namespace

void monitor_bench(const std::string& corner, const std::vector<double>& means) {
    Setting setting = setting_for("monitor", monitor_cells, corner);
    progress("monitor bench at " + setting.corner.name);
    auto displacements = displacement_set(setting);
    double cpu_before = cpu_minutes();

    // Take the span from the ring at both ends of the code range, beside the first coarse search
    // and the supply run
    const std::vector<double> span_guesses{3.5e-9, 6e-9};
    Calibration ends(setting, {0, highest_monitor_code}, span_guesses, "monitor_span");
    SupplyRun supply(setting);
    std::vector<double> span_periods;
    std::vector<double> errors, steps, logic_errors;
    std::vector<int> logic_points;
    for (std::size_t i = 0; i < means.size(); ++i) {
        std::string tag = "monitor" + std::to_string(i);
        progress(text("edge offset %+.0f ps", means[i] * 1e12));
        Deck coarse = coarse_deck(setting, means[i], tag + "_coarse");
        std::string coarse_log;
        if (i == 0) {
            auto other = std::async(std::launch::async, [&] { ends.run(); });
            try {
                coarse_log = coarse.run();
                supply.run();
            } catch (...) {
                other.wait();
                throw;
            }
            other.get();
            span_periods = completed(setting, {0, highest_monitor_code}, span_guesses, ends.found(), "monitor_span_long");
            progress(text("  chain span %.0f ps", std::fabs(span_periods[1] - span_periods[0]) / 2 * 1e12));
        } else {
            coarse_log = coarse.run();
        }
        auto recovered = measure_at(setting, displacements, means[i], tag, coarse_log, span_periods);
        errors.push_back(100.0 * (recovered.sigma - sigma_true) / sigma_true);
        steps.push_back(recovered.step);
        logic_points.push_back(recovered.logic_points);
        if (!std::isnan(recovered.logic_sigma))
            logic_errors.push_back(100.0 * (recovered.logic_sigma - sigma_true) / sigma_true);
    }
    double supply_slope = supply_sensitivity(supply);
    progress(text("monitor bench took %.1f CPU minutes", cpu_minutes() - cpu_before));

    for (double step : steps)
        figure("step_ps", step * 1e12);
    figure("sigma_error_pct", worst_magnitude(errors));
    for (int points : logic_points)
        figure("logic_points", points);
    if (logic_errors.size() == means.size())
        figure("logic_sigma_error_pct", worst_magnitude(logic_errors));
    else
        progress("logic_sigma_error_pct is not printed, because a logic sweep presented no whole distribution");
    figure("span_ps", std::fabs(span_periods[1] - span_periods[0]) / 2 * 1e12);
    figure("supply_ps_per_mv", supply_slope * 1e9);
}

void monitor_bench(const std::string& corner) { monitor_bench(corner, {0.0}); }

void monitor_supply_bench(const std::string& corner) {
    Setting setting = setting_for("monitor", monitor_cells, corner);
    progress("monitor supply run at " + setting.corner.name);
    SupplyRun supply(setting);
    supply.run();
    figure("supply_ps_per_mv", supply_sensitivity(supply) * 1e9);
}

// The centred edge is CI's monitor bench; this run takes the two offsets of the specification's
// static phase error
void monitor_offsets_bench(const std::string& corner) { monitor_bench(corner, {-150e-12, 150e-12}); }

}  // namespace weylock
