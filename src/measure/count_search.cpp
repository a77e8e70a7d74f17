// Jitter monitor: count of ones by bisection

#include "count_search.hpp"

#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <numeric>
#include <string>

namespace weylock {

CountSearch::CountSearch(const std::vector<double>& offsets, bool ones_early) {
    if (offsets.empty())
        throw MeasureError("the count search needs one or more edges");
    for (double offset : offsets)
        if (!std::isfinite(offset))
            throw MeasureError("an edge offset of the count search is not a finite number");

    // Rank the edges with the ones side first
    order_.resize(offsets.size());
    std::iota(order_.begin(), order_.end(), 0);
    std::stable_sort(order_.begin(), order_.end(), [&](std::size_t a, std::size_t b) {
        return ones_early ? offsets[a] < offsets[b] : offsets[a] > offsets[b];
    });
    rank_.resize(offsets.size());
    for (std::size_t r = 0; r < order_.size(); ++r)
        rank_[order_[r]] = r;
    reading_.assign(offsets.size(), -1);
}

CountSearch::Bounds CountSearch::bounds() const {
    const int size = int(reading_.size());
    int lowest_zero = size, highest_one = -1;
    for (int r = 0; r < size; ++r) {
        if (reading_[r] == 0)
            lowest_zero = std::min(lowest_zero, r);
        if (reading_[r] == 1)
            highest_one = r;
    }
    return {std::min(lowest_zero, highest_one + 1), std::max(lowest_zero, highest_one + 1)};
}

std::vector<std::size_t> CountSearch::next(int most) const {
    if (most < 1)
        throw MeasureError("the count search needs one or more readings a round");
    auto [low, high] = bounds();
    std::vector<int> unread;
    for (int r = low; r < high; ++r)
        if (reading_[r] < 0)
            unread.push_back(r);

    // Split the open bracket evenly, or read what is left between a zero and a one above it
    std::vector<int> ranks;
    bool crossed = std::any_of(reading_.begin() + low, reading_.begin() + high, [](int value) { return value >= 0; });
    if (crossed) {
        ranks.assign(unread.begin(), unread.begin() + std::min<std::size_t>(unread.size(), most));
    } else if (!unread.empty()) {
        int outcomes = high - low + 1;
        int count = std::min<int>(most, int(unread.size()));
        for (int j = 1; j <= count; ++j)
            ranks.push_back(low - 1 + int(std::lround(double(j) * outcomes / (count + 1))));
        ranks.erase(std::unique(ranks.begin(), ranks.end()), ranks.end());
    }
    std::vector<std::size_t> indices;
    for (int r : ranks)
        indices.push_back(order_[r]);
    return indices;
}

void CountSearch::record(std::size_t index, bool one) {
    if (index >= rank_.size())
        throw MeasureError("reading of edge " + std::to_string(index) + " of a set of " +
                           std::to_string(rank_.size()));
    int& reading = reading_[rank_[index]];
    if (reading >= 0 && reading != int(one))
        throw MeasureError("edge " + std::to_string(index) + " was read as both one and zero");
    reading = one;
}

bool CountSearch::decided() const {
    auto [low, high] = bounds();
    return std::none_of(reading_.begin() + low, reading_.begin() + high, [](int value) { return value < 0; });
}

int CountSearch::count() const {
    if (!decided())
        throw MeasureError("the count search is undecided after " + std::to_string(readings()) + " readings");
    auto [low, high] = bounds();
    return low + int(std::count(reading_.begin() + low, reading_.begin() + high, 1));
}

int CountSearch::readings() const {
    return int(std::count_if(reading_.begin(), reading_.end(), [](int value) { return value >= 0; }));
}

}  // namespace weylock
