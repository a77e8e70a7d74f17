// Band search counts at start-up

#include "start.hpp"

#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace weylock {

namespace {

// Margin of a band against the target over the edge window, negative when it misses
int margin(int first, int second) {
    int below = BandSearch::edge_window - std::min(first, second);
    int above = std::max(first, second) - BandSearch::edge_window;
    return std::min(below, above);
}

}  // namespace

BandSearch::BandSearch() : cycle_(bias_cycles + settle_cycles + 1) {}

Count BandSearch::next() const {
    if (done())
        throw MeasureError("the band search has no count left");
    switch (step_) {
    case 0:
        return {4, Preset::middle, cycle_ + band_settle, search_window};
    case 1:
        return {result_ | 2, Preset::middle, cycle_ + band_settle, search_window};
    case 2:
        return {result_ | 1, Preset::middle, cycle_ + band_settle, search_window};
    case 3:
        return {lower_, Preset::low, cycle_ + preset_settle, edge_window};
    case 4:
        return {lower_ + 1, Preset::low, cycle_ + band_settle, edge_window};
    case 5:
        return {lower_ + 1, Preset::high, cycle_ + preset_settle, edge_window};
    default:
        return {lower_, Preset::high, cycle_ + band_settle, edge_window};
    }
}

void BandSearch::record(int edges) {
    Count count = next();
    if (edges < 0)
        throw MeasureError("a window cannot count " + std::to_string(edges) + " edges");
    bool too_fast = edges > count.cycles;

    // Keep each trial bit that leaves the ring too fast
    switch (step_) {
    case 0:
    case 1:
        if (too_fast)
            result_ = count.band;
        break;
    case 2: {
        int final_result = too_fast ? count.band : result_;
        lower_ = final_result == 7 ? 6 : final_result;
        break;
    }
    case 3:
        lower_low_ = edges;
        break;
    case 4:
        upper_low_ = edges;
        break;
    case 5:
        upper_high_ = edges;
        break;
    default:
        lower_high_ = edges;
        break;
    }
    cycle_ = count.first_cycle + count.cycles;
    ++step_;
}

int BandSearch::chosen() const {
    if (!done())
        throw MeasureError("the band search has not finished");
    return margin(upper_low_, upper_high_) > margin(lower_low_, lower_high_) ? lower_ + 1 : lower_;
}

int BandSearch::release_cycle() const {
    if (!done())
        throw MeasureError("the band search has not finished");
    return cycle_ + 2;
}

int window_edges(double frequency, int cycles, double reference_period, int n) {
    if (!std::isfinite(frequency) || !(frequency > 0))
        throw MeasureError("a count needs a positive, finite frequency");
    if (cycles <= 0 || n <= 0 || !(reference_period > 0))
        throw MeasureError("a count needs a positive window and divide ratio");
    return static_cast<int>(std::floor(frequency * cycles * reference_period / n));
}

double largest_drift_pct(const std::vector<double>& at_count, const std::vector<double>& settled) {
    if (at_count.empty() || at_count.size() != settled.size())
        throw MeasureError("each count needs its settled frequency");
    double largest = 0;
    for (std::size_t i = 0; i < at_count.size(); ++i) {
        if (!std::isfinite(at_count[i]) || !std::isfinite(settled[i]) || !(at_count[i] > 0) || !(settled[i] > 0))
            throw MeasureError("a ring frequency is not positive and finite");
        largest = std::max(largest, 100 * std::fabs(at_count[i] - settled[i]) / settled[i]);
    }
    return largest;
}

std::vector<std::string> off_plates(int band) {
    if (band < 0 || band > 7)
        throw MeasureError("no band " + std::to_string(band));
    std::vector<std::string> plates;
    for (int stage = 1; stage <= 3; ++stage)
        for (int bit = 0; bit < 3; ++bit)
            if (!((band >> bit) & 1))
                plates.push_back("bank" + std::to_string(stage) + std::to_string(bit));
    return plates;
}

std::size_t plate_count(const std::vector<Count>& counts) {
    std::size_t chosen = counts.size();
    for (std::size_t i = 1; i < counts.size(); ++i) {
        if (counts[i].band < 0 || counts[i].band > 7 || counts[i - 1].band < 0 || counts[i - 1].band > 7)
            throw MeasureError("a count has no band " + std::to_string(counts[i].band));
        if (counts[i].band != counts[i - 1].band && (chosen == counts.size() || counts[i].band < counts[chosen].band))
            chosen = i;
    }
    if (chosen == counts.size())
        throw MeasureError("no count follows a band change");
    return chosen;
}

double line_share(double value, double rail, double settled, double least_share) {
    if (!std::isfinite(value) || !std::isfinite(rail) || !std::isfinite(settled))
        throw MeasureError("a line level is not finite");
    if (std::fabs(settled - rail) < 1e-3)
        throw MeasureError("the settled line sits on its rail");
    double share = (value - rail) / (settled - rail);
    if (!(share >= least_share))
        throw MeasureError("a line is off: " + std::to_string(share) + " of its settled level");
    return share;
}

}  // namespace weylock
