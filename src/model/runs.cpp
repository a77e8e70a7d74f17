// Phase steps, lock from reset and the monitor's sweep

#include "loop_model.hpp"

#include <algorithm>
#include <cmath>

namespace weylock::model {

namespace {

constexpr double settle_band = 10e-12;
constexpr double final_band = 5e-12;
constexpr double after_lock = 6e-6;  // run on after the flag, and judge the last microsecond
constexpr double static_limit = 150e-12;
constexpr double sweep_lock_limit = 60e-6;
constexpr double sweep_limit = 1e-3;

}  // namespace

std::vector<double> phase_step(const Parameters& parameters, const StepStart& start, int cycles) {
    if (start.n < 2 || start.n % 2 || cycles < 1)
        throw ModelError("a phase step needs an even N and one or more cycles");
    Controls fixed;
    fixed.vco_en = true;
    fixed.pfd_en = true;
    fixed.hold = false;
    fixed.band = start.band;
    fixed.m = start.n / 2;
    Loop loop(parameters, fixed, 1);
    loop.start(start.vctrl, start.vc1, start.first_error);

    // Run half a period past the last reference edge, so its feedback edge is in
    double period = 1 / parameters.reference_hz;
    loop.run((cycles + 0.5) * period + 10e-9);
    auto record = loop.phase_errors();
    const auto& references = loop.reference_edges();
    if (record.size() < std::size_t(cycles) || references.size() < std::size_t(cycles))
        throw ModelError("the phase step slipped a cycle");
    std::vector<double> errors;
    for (int i = 0; i < cycles; ++i) {
        if (record[i].time != references[i])
            throw ModelError("the phase step slipped a cycle at reference edge " + std::to_string(i));
        errors.push_back(record[i].error);
    }
    return errors;
}

std::vector<double> step_in_lock(const Parameters& parameters, int band, double step) {
    const int n = 16;
    auto point = lock_point(parameters, band, n);

    // Static error at which the up and down charges of a cycle cancel
    double up = pump_up(parameters, point.vctrl), down = pump_down(parameters, point.vctrl);
    double static_error = parameters.reset_pulse * (down - up) / up;

    StepStart start;
    start.band = band;
    start.n = n;
    start.vctrl = point.vctrl;
    start.vc1 = point.vctrl;
    start.first_error = static_error + step;
    return phase_step(parameters, start, 10);
}

LockTime lock_time(const Parameters& parameters, int n, std::uint64_t seed, double limit) {
    Loop loop(parameters, seed);
    loop.reset();

    // Write N once the logic's own reset synchronizer has let go, and read it back
    double period = 1 / parameters.reference_hz;
    loop.run(4 * period);
    loop.write_register(address_n, n);
    int readback = loop.read_register(address_n);
    if (readback != n)
        throw ModelError("the logic reads N back as " + std::to_string(readback) + " after a write of " + std::to_string(n));

    // Wait for the lock flag in steps of one reference cycle
    LockTime result;
    while (loop.now() - loop.reset_release() < limit) {
        loop.run(period);
        if (loop.locked()) {
            result.locked = true;
            result.time = loop.now() - loop.reset_release();
            break;
        }
    }
    if (!result.locked) {
        result.time = loop.now() - loop.reset_release();
        return result;
    }

    // Every reference edge after the flag keeps its feedback edge, and the last microsecond
    // stays within the band of its mean
    double from = loop.now();
    loop.run(after_lock);
    auto record = loop.phase_errors(from, loop.now());
    std::size_t expected = std::size_t(std::floor(after_lock / period)) - 1;
    if (record.size() < expected || !loop.locked())
        return result;
    auto last = loop.phase_errors(loop.now() - 1e-6, loop.now());
    double sum = 0;
    for (const auto& sample : last)
        sum += sample.error;
    result.final_error = sum / last.size();
    for (const auto& sample : last)
        result.spread = std::max(result.spread, std::fabs(sample.error - result.final_error));
    result.settled = result.spread <= settle_band && std::fabs(result.final_error) <= static_limit;

    // Walk back to the last error outside the final band
    result.settle_time = from - loop.reset_release();
    for (auto sample = record.rbegin(); sample != record.rend(); ++sample)
        if (std::fabs(sample->error - result.final_error) > final_band) {
            result.settle_time = sample->time - loop.reset_release();
            break;
        }
    return result;
}

bool take_point(Loop& loop, MonitorPoint& point) {
    if (!(loop.read_register(address_monitor) & monitor_ready))
        return false;
    point.index = loop.read_register(address_point);
    point.code = loop.read_register(address_code);
    point.ones = loop.read_register(address_ones);
    point.cal = loop.read_register(address_cal_low) + 256 * loop.read_register(address_cal_high);
    loop.write_register(address_monitor, monitor_release);
    return true;
}

MonitorSweep monitor_sweep(const Parameters& parameters, double mean, const std::vector<double>& displacements,
                           std::uint64_t seed) {
    Loop loop(parameters, seed);
    loop.monitor_set(mean, displacements);
    loop.reset();

    // Lock at N=16
    double period = 1 / parameters.reference_hz;
    loop.run(4 * period);
    loop.write_register(address_n, 16);
    MonitorSweep sweep;
    while (!loop.locked() && loop.now() - loop.reset_release() < sweep_lock_limit)
        loop.run(period);
    sweep.locked = loop.locked();
    if (!sweep.locked)
        return sweep;

    // Start, which the logic holds through its wait after lock, and take each point
    loop.write_register(address_monitor, monitor_start);
    double start = loop.now();
    while (loop.now() - start < sweep_limit) {
        loop.run(2e-6);
        MonitorPoint point;
        if (take_point(loop, point))
            sweep.points.push_back(point);
        sweep.status = loop.read_register(address_status);
        if (!(sweep.status & status_busy)) {
            sweep.finished = true;
            break;
        }
    }
    sweep.time = loop.now() - start;
    return sweep;
}

}  // namespace weylock::model
