// Jitter monitor: count of ones by bisection
#pragma once

#include <cstddef>
#include <vector>

namespace weylock {

// Count of the edges of a set that the latch reads as one at one code, found from a few
// readings. The latch's decision is monotone in the edge's offset, so in rank order (ones
// first) the readings step once from one to zero and the count is the rank of that step.
// Each round probes edges that split the open bracket evenly, which takes 5 or 6 readings
// for 32 edges.
//
// A zero read below a one is never produced by the search, which probes only inside the
// open bracket, but it is defined for any set of readings. Ranks below the lowest zero
// count as ones, ranks above the highest one as zeros, and every rank between must have been
// read. The count is then the lowest zero's rank plus the ones read between, which is the
// count that reading every edge would give.
class CountSearch {
public:
    // Offsets in any order. ones_early: the latch reads one for the earliest edges.
    CountSearch(const std::vector<double>& offsets, bool ones_early);

    // Indices into the offsets to read next, at most `most` of them, none once decided
    std::vector<std::size_t> next(int most) const;

    // Reading at an index into the offsets. A second reading of an edge must agree.
    void record(std::size_t index, bool one);

    bool decided() const;
    int count() const;     // refused until decided
    int readings() const;  // edges read so far

private:
    struct Bounds {
        int low, high;  // the step lies in [low, high]
    };
    Bounds bounds() const;

    std::vector<std::size_t> order_;  // index of the edge at each rank
    std::vector<std::size_t> rank_;   // rank of each index
    std::vector<int> reading_;        // by rank: -1 unread, 0 or 1
};

}  // namespace weylock
