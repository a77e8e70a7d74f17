// Phase error at the PFD and lock

#include "phase.hpp"

#include "waveform.hpp"

#include <algorithm>
#include <cmath>

namespace weylock {

namespace {

// Refuse samples out of time order and figures that are not finite
void check_record(const PhaseRecord& record, std::size_t fewest, const std::string& what) {
    if (record.samples.size() < fewest)
        throw MeasureError(what + " needs " + std::to_string(fewest) + " or more phase samples, found " +
                           std::to_string(record.samples.size()));
    std::vector<double> times;
    for (std::size_t i = 0; i < record.samples.size(); ++i) {
        if (!std::isfinite(record.samples[i].error))
            throw MeasureError(what + ": phase sample " + std::to_string(i) + " is not finite");
        times.push_back(record.samples[i].time);
    }
    check_times(times, 0, what);
    check_times(record.slips, 0, what + " (slips)");
}

}  // namespace

PhaseRecord phase_errors(const std::vector<double>& reference, const std::vector<double>& feedback) {
    check_times(reference, 3, "phase error (reference)");
    check_times(feedback, 1, "phase error (feedback)");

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
    check_record(record, 1, "mean phase error");
    if (!std::isfinite(from) || !std::isfinite(to) || to < from)
        throw MeasureError("mean phase error needs a finite window with its ends in order");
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
    check_record(record, 3, "settling");
    if (!std::isfinite(band) || !(band > 0) || !std::isfinite(last) || !(last > 0))
        throw MeasureError("settling needs a positive band and a positive final window");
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
    if (!(offset > 0) || !std::isfinite(offset) || !std::isfinite(early_charge) || !std::isfinite(late_charge))
        throw MeasureError("the lock point needs finite charges and a positive offset");
    double gain = (late_charge - early_charge) / (2 * offset);
    if (!(gain > 0))
        throw MeasureError("the net charge does not rise as the feedback moves later");
    return {-offset - early_charge / gain, gain};
}

}  // namespace weylock
