// Phase error at the PFD and lock

#include "phase.hpp"

#include "waveform.hpp"

#include <algorithm>
#include <cmath>

namespace weylock {

PhaseRecord phase_errors(const std::vector<double>& reference, const std::vector<double>& feedback) {
    if (reference.size() < 3)
        throw MeasureError("phase error needs three or more reference edges");
    if (feedback.empty())
        throw MeasureError("phase error needs feedback edges, found none");

    PhaseRecord record;
    for (std::size_t i = 0; i < reference.size(); ++i) {
        double period = i + 1 < reference.size() ? reference[i + 1] - reference[i] : reference[i] - reference[i - 1];
        auto upper = std::lower_bound(feedback.begin(), feedback.end(), reference[i]);
        double best = HUGE_VAL;
        if (upper != feedback.end())
            best = *upper - reference[i];
        if (upper != feedback.begin() && std::fabs(*(upper - 1) - reference[i]) < std::fabs(best))
            best = *(upper - 1) - reference[i];
        if (std::fabs(best) < 0.5 * period)
            record.samples.push_back({reference[i], best});
        else
            record.slips.push_back(reference[i]);
    }
    return record;
}

double mean_error(const PhaseRecord& record, double from, double to) {
    double sum = 0;
    int count = 0;
    for (const auto& sample : record.samples)
        if (sample.time >= from && sample.time <= to) {
            sum += sample.error;
            ++count;
        }
    if (count == 0)
        throw MeasureError("no phase sample lies in the window");
    return sum / count;
}

Settling settling(const PhaseRecord& record, double band, double last) {
    if (record.samples.size() < 3)
        throw MeasureError("settling needs three or more phase samples");
    double end = record.samples.back().time;

    Settling result;
    result.final_error = mean_error(record, end - last, end);

    // Walk back to the last sample outside the band
    result.time = record.samples.front().time;
    for (auto sample = record.samples.rbegin(); sample != record.samples.rend(); ++sample)
        if (std::fabs(sample->error - result.final_error) > band) {
            auto after = sample.base();
            result.time = after == record.samples.end() ? end : after->time;
            break;
        }
    for (double slip : record.slips)
        result.time = std::max(result.time, slip);
    result.settled = result.time < end;
    return result;
}

LockPoint lock_point(double early_charge, double late_charge, double offset) {
    if (!(offset > 0) || !std::isfinite(early_charge) || !std::isfinite(late_charge))
        throw MeasureError("the lock point needs finite charges and a positive offset");
    double gain = (late_charge - early_charge) / (2 * offset);
    if (!(gain > 0))
        throw MeasureError("the net charge does not rise as the feedback moves later");
    return {-offset - early_charge / gain, gain};
}

}  // namespace weylock
