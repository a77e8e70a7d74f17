// Phase error at the PFD and lock
#pragma once

#include <vector>

namespace weylock {

struct PhaseSample {
    double time;   // reference edge
    double error;  // feedback edge minus reference edge, so positive means feedback late
};

// Pair each reference edge with the feedback edge nearest to it. A reference edge with no
// feedback edge within half a reference period is a slip and is counted in slips.
struct PhaseRecord {
    std::vector<PhaseSample> samples;
    std::vector<double> slips;
};
PhaseRecord phase_errors(const std::vector<double>& reference, const std::vector<double>& feedback);

// Mean error of the samples in [from, to]
double mean_error(const PhaseRecord& record, double from, double to);

struct Settling {
    bool settled = false;
    double time = 0;         // first reference edge after which every error stays within the band
    double final_error = 0;  // mean error over the last window
};

// Settling of the error to within band of its mean over the last `last` seconds
Settling settling(const PhaseRecord& record, double band, double last);

// Offset of zero net charge from the net charge a cycle at two feedback offsets, -offset
// (early) and +offset (late). Late feedback must pump up, so the gain must be positive.
struct LockPoint {
    double offset;  // feedback minus reference at zero net charge
    double gain;    // net charge a cycle per second of offset, in amperes
};
LockPoint lock_point(double early_charge, double late_charge, double offset);

}  // namespace weylock
