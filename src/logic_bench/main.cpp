// Logic bench around the loop model

#include "loop_model.hpp"

#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <ctime>
#include <functional>
#include <string>
#include <vector>

namespace {

using namespace weylock::model;

// Register map of rtl/regs.sv
constexpr int address_n = 0x0;
constexpr int address_monitor = 0x1;
constexpr int address_status = 0x2;
constexpr int address_band = 0x3;
constexpr int address_slips = 0x4;
constexpr int address_restarts = 0x5;
constexpr int address_point = 0x6;
constexpr int address_code = 0x7;
constexpr int address_ones = 0x8;
constexpr int address_cal_low = 0x9;
constexpr int address_cal_high = 0xa;

constexpr int status_locked = 0x01;
constexpr int status_searching = 0x02;
constexpr int status_out_of_range = 0x04;
constexpr int status_cal_error = 0x08;
constexpr int status_range_flag = 0x10;
constexpr int status_busy = 0x20;
constexpr int status_done = 0x40;

// Logic constants that the checks rest on
constexpr double period = 20e-9;
constexpr int samples = 128;
constexpr int cal_cycles = 1024;
constexpr double lock_limit = 30e-6;
constexpr double timeout_cycles = 500;
constexpr double first_reference = 10e-9;

std::uint64_t seed = 20261;

struct Outcome {
    bool pass;
    std::string reason;
};

std::string format(const char* pattern, ...) __attribute__((format(printf, 1, 2)));

std::string format(const char* pattern, ...) {
    char text[512];
    va_list arguments;
    va_start(arguments, pattern);
    std::vsnprintf(text, sizeof text, pattern, arguments);
    va_end(arguments);
    return text;
}

Outcome pass(const std::string& reason) { return {true, reason}; }
Outcome fail(const std::string& reason) { return {false, reason}; }

// Band ends at the window's presets
double band_low(const Parameters& parameters, int band) {
    return band_frequency(parameters.bands[band], parameters.presets[0]);
}

double band_high(const Parameters& parameters, int band) {
    return band_frequency(parameters.bands[band], parameters.presets[2]);
}

bool holds(const Parameters& parameters, int band, double hz) {
    return band_low(parameters, band) <= hz && hz <= band_high(parameters, band);
}

Parameters scaled(const Parameters& parameters, double factor) {
    Parameters result = parameters;
    for (auto& band : result.bands)
        for (auto& hz : band.frequency)
            hz *= factor;
    return result;
}

// Loop with the logic, sampled once a reference cycle for the sequencer's transitions
class Watch {
public:
    explicit Watch(const Parameters& parameters) : loop(parameters, seed) {}

    // Registers take writes from the third ref edge after reset, behind the reset synchronizer
    void reset() {
        loop.reset();
        run(4 * period);
    }

    void run(double seconds) {
        double end = loop.now() + seconds;
        while (loop.now() < end - 1e-12) {
            loop.run(std::min(period, end - loop.now()));
            sample();
        }
    }

    // Run until the condition holds or the time runs out
    bool run_until(double seconds, const std::function<bool()>& condition) {
        double end = loop.now() + seconds;
        while (loop.now() < end - 1e-12) {
            loop.run(period);
            sample();
            if (condition())
                return true;
        }
        return false;
    }

    int read(int address) {
        int value = loop.read_register(address);
        sample();
        return value;
    }

    void write(int address, int data) {
        loop.write_register(address, data);
        sample();
    }

    double since_reset() const { return loop.now() - loop.reset_release(); }

    Loop loop;
    std::vector<double> hold_starts;
    std::vector<double> hold_releases;
    std::vector<double> locks;
    std::vector<double> losses;
    std::vector<double> vco_starts;
    std::vector<double> pfd_starts;
    std::vector<double> band_changes;
    int cal_starts = 0;

    // Changes of band or preset, with the values after them
    struct Setting {
        double time;
        int band;
        int sel;
        bool preset_changed;
    };
    std::vector<Setting> settings;

private:
    void sample() {
        const auto& controls = loop.controls();
        if (controls.hold && !hold) hold_starts.push_back(loop.now());
        if (!controls.hold && hold) hold_releases.push_back(loop.now());
        if (controls.locked && !locked) locks.push_back(loop.now());
        if (!controls.locked && locked) losses.push_back(loop.now());
        if (controls.mon_cal && !mon_cal) ++cal_starts;
        if (controls.vco_en && !vco_en) vco_starts.push_back(loop.now());
        if (controls.pfd_en && !pfd_en) pfd_starts.push_back(loop.now());
        if (controls.band != band) band_changes.push_back(loop.now());
        if (controls.band != band || controls.sel != sel)
            settings.push_back({loop.now(), controls.band, controls.sel, controls.sel != sel});
        sel = controls.sel;
        vco_en = controls.vco_en;
        pfd_en = controls.pfd_en;
        band = controls.band;
        hold = controls.hold;
        locked = controls.locked;
        mon_cal = controls.mon_cal;
    }

    bool hold = false;
    bool locked = false;
    bool mon_cal = false;
    bool vco_en = false;
    bool pfd_en = false;
    int band = 3;
    int sel = 1;
};

// Lock from reset at N, checked on the phase record as well as on the flag
Outcome lock_from_reset(Watch& watch, const Parameters& parameters, int n, double write_at = 0) {
    watch.reset();
    if (write_at > 0)
        watch.run(write_at);
    if (n != 16 || write_at > 0)
        watch.write(address_n, n);
    if (!watch.run_until(2 * lock_limit, [&] { return watch.loop.locked(); }))
        return fail(format("no lock within %.0f us of reset", 2 * lock_limit * 1e6));
    double lock_time = watch.since_reset();

    // Check the phase over 2 us, after 2 us more to settle
    watch.run(2e-6);
    double from = watch.loop.now();
    watch.run(2e-6);
    auto record = watch.loop.phase_errors(from, watch.loop.now());
    if (record.size() < 90)
        return fail(format("only %zu phase samples in 2 us after lock", record.size()));
    double mean = 0, spread = 0;
    for (const auto& sample : record)
        mean += sample.error;
    mean /= record.size();
    for (const auto& sample : record)
        spread = std::max(spread, std::fabs(sample.error - mean));
    double target = n * parameters.reference_hz;
    double frequency = watch.loop.vco_hz();
    int band = watch.loop.band();

    if (!watch.loop.locked())
        return fail("lock flag dropped within 2 us of lock");
    if (lock_time > lock_limit)
        return fail(format("locked %.1f us after reset, over 30 us", lock_time * 1e6));
    if (std::fabs(mean) > 150e-12 || spread > 50e-12)
        return fail(format("phase offset %.1f ps moving by %.1f ps after lock", mean * 1e12, spread * 1e12));
    if (std::fabs(frequency / target - 1) > 1e-3)
        return fail(format("VCO at %.2f MHz, target %.0f MHz", frequency / 1e6, target / 1e6));
    if (!holds(parameters, band, target))
        return fail(format("band %d does not hold %.0f MHz between its window ends", band, target / 1e6));
    return pass(format("locked %.1f us after reset on band %d, phase offset %.1f ps", lock_time * 1e6, band,
                       mean * 1e12));
}

// Lock, then check the extra condition
Outcome lock_case(const Parameters& parameters, int n) {
    Watch watch(parameters);
    auto outcome = lock_from_reset(watch, parameters, n);
    if (!outcome.pass)
        return outcome;
    int restarts = watch.read(address_restarts);
    if (restarts != 0)
        return fail(format("%d restarts before lock", restarts));
    return outcome;
}

// Cases

Outcome registers(const Parameters& parameters) {
    Watch watch(parameters);
    watch.reset();

    // Read every address after reset
    const int expected[16] = {16, 0, 0, 3, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0};
    for (int address = 0; address < 16; ++address) {
        int value = watch.read(address);
        if (value != expected[address])
            return fail(format("address %d reads 0x%02x after reset, expected 0x%02x", address, value, expected[address]));
    }

    // Refuse odd and out-of-range N
    for (int bad : {15, 8, 22, 0xff}) {
        watch.write(address_n, bad);
        if (watch.read(address_n) != 16 || watch.loop.controls().m != 8)
            return fail(format("N of %d was taken", bad));
    }

    // Take an even N
    watch.write(address_n, 14);
    if (watch.read(address_n) != 14 || watch.loop.controls().m != 7)
        return fail(format("N of 14 reads back %d with m %d", watch.read(address_n), watch.loop.controls().m));

    // Select a point, keeping four bits
    watch.write(address_point, 0x35);
    if (watch.read(address_point) != 5)
        return fail(format("point index 0x35 reads back %d", watch.read(address_point)));

    // Ignore writes to read-only addresses
    for (int address : {address_status, address_band, address_slips, address_restarts, address_code, address_ones,
                        address_cal_low, address_cal_high, 0xb, 0xf}) {
        watch.write(address, 0xff);
        int value = watch.read(address);
        int allowed = address == address_status ? status_searching : address == address_band ? 7 : 0;
        if (value & ~allowed)
            return fail(format("address %d reads 0x%02x after a write of 0xff", address, value));
    }
    if (watch.read(address_monitor) != 0)
        return fail("the monitor start address reads nonzero");
    return pass("reset values, N filter, point index and read-only addresses as mapped");
}

Outcome startup_sequence(const Parameters& parameters) {
    Watch watch(parameters);
    watch.reset();
    double release = watch.loop.reset_release();

    // Bias wait, then the VCO and hold at the middle preset
    if (!watch.run_until(3e-6, [&] { return watch.loop.controls().hold; }))
        return fail("hold not asserted within 3 us of reset");
    const auto& controls = watch.loop.controls();
    double bias = watch.hold_starts.at(0) - release;
    if (watch.vco_starts.empty() || watch.vco_starts[0] != watch.hold_starts[0] || controls.sel != 1 || controls.pfd_en)
        return fail("VCO enable, hold at the middle preset and PFD reset do not start together");
    if (std::fabs(bias / period - 100) > 3)
        return fail(format("bias wait of %.2f us, expected 2 us", bias * 1e6));

    // Settle under hold before the first count
    if (!watch.run_until(3e-6, [&] { return !watch.band_changes.empty(); }))
        return fail("no band change within 3 us of hold");
    double settle = watch.band_changes[0] - watch.hold_starts[0];
    if (std::fabs(settle / period - 100) > 3)
        return fail(format("first count %.2f us after hold, expected 2 us", settle * 1e6));
    int status = watch.read(address_status);
    if (!(status & status_searching) || (status & status_locked))
        return fail(format("status 0x%02x during the search", status));

    // Release hold and enable the PFD together
    if (!watch.run_until(12e-6, [&] { return !watch.loop.controls().hold; }))
        return fail("search not finished within 12 us");
    double search = watch.hold_releases.at(0) - watch.hold_starts[0] - settle;
    if (watch.pfd_starts.empty() || watch.pfd_starts[0] != watch.hold_releases[0])
        return fail("PFD not enabled as hold is released");

    // Check each step's settling and window: 6 cycles after a band change and 50 after a
    // preset change, then 32 cycles at the middle preset or 64 at either end
    const auto& steps = watch.settings;
    if (steps.size() < 8)
        return fail(format("%zu band or preset changes in the search, expected 8", steps.size()));
    for (std::size_t i = 0; i + 1 < steps.size() && steps[i + 1].time <= watch.hold_releases[0]; ++i) {
        int expected = (steps[i].preset_changed ? 50 : 6) + (steps[i].sel == 1 ? 32 : 64);
        double cycles = (steps[i + 1].time - steps[i].time) / period;
        if (cycles < expected - 0.5 || cycles > expected + 1.5)
            return fail(format("band %d at preset %d held %.0f cycles, expected %d", steps[i].band, steps[i].sel,
                               cycles, expected));
    }
    if (!watch.run_until(lock_limit, [&] { return watch.loop.locked(); }))
        return fail("no lock");
    status = watch.read(address_status);
    if (status != status_locked)
        return fail(format("status 0x%02x in lock", status));
    return pass(format("bias %.2f us, hold %.2f us, search %.2f us, lock %.2f us after release", bias * 1e6,
                       settle * 1e6, search * 1e6, (watch.locks.at(0) - watch.hold_releases[0]) * 1e6));
}

Outcome band_edge_outer(const Parameters& tt) {
    // Place the target 1.5% below the top of band 0
    auto parameters = scaled(tt, 1.015 * 1e9 / band_high(tt, 0));
    Watch watch(parameters);
    auto outcome = lock_from_reset(watch, parameters, 20);
    if (!outcome.pass)
        return outcome;
    int status = watch.read(address_status);
    if (status & status_out_of_range)
        return fail("out of range flagged for a target inside band 0");
    if (watch.loop.band() != 0)
        return fail(format("band %d kept, only band 0 holds the target", watch.loop.band()));
    return pass("target 1.5% under the top of band 0: " + outcome.reason);
}

Outcome band_edge_inner(const Parameters& tt) {
    // Put the top of the slowest band that reaches 800 MHz 0.5% above it
    int edge = 7;
    while (edge > 0 && band_high(tt, edge) < 800e6)
        --edge;
    auto parameters = scaled(tt, 1.005 * 800e6 / band_high(tt, edge));
    Watch watch(parameters);
    auto outcome = lock_from_reset(watch, parameters, 16);
    if (!outcome.pass)
        return outcome;
    return pass(format("target 0.5%% under the top of band %d: ", edge) + outcome.reason);
}

Outcome between_bands(const Parameters& tt) {
    // Find adjacent bands that share 800 MHz, and put the target 30% into their overlap
    int upper = -1;
    for (int band = 0; band < 7; ++band)
        if (band_high(tt, band + 1) > band_low(tt, band))
            if (holds(tt, band, 800e6) || holds(tt, band + 1, 800e6))
                upper = band;
    if (upper < 0)
        return fail("no two adjacent bands overlap near 800 MHz");
    double low = band_low(tt, upper), high = band_high(tt, upper + 1);
    auto parameters = scaled(tt, 800e6 / (low + 0.3 * (high - low)));

    // Expect the band with the larger margin
    auto margin = [&](int band) {
        return std::min(800e6 - band_low(parameters, band), band_high(parameters, band) - 800e6);
    };
    int expected = margin(upper + 1) > margin(upper) ? upper + 1 : upper;
    Watch watch(parameters);
    auto outcome = lock_from_reset(watch, parameters, 16);
    if (!outcome.pass)
        return outcome;
    if (watch.loop.band() != expected)
        return fail(format("band %d kept, band %d has the larger margin (%.0f against %.0f MHz)", watch.loop.band(),
                           expected, margin(expected) / 1e6, margin(expected == upper ? upper + 1 : upper) / 1e6));
    return pass(format("target in the overlap of bands %d and %d: ", upper, upper + 1) + outcome.reason);
}

// Target beyond every band: flagged on the outermost band
Outcome beyond(const Parameters& parameters, int n, int outer) {
    Watch watch(parameters);
    watch.reset();
    watch.write(address_n, n);
    watch.run(40e-6);
    int status = watch.read(address_status);
    if (!(status & status_out_of_range))
        return fail(format("out of range not flagged after 40 us (status 0x%02x)", status));
    if (watch.loop.band() != outer)
        return fail(format("band %d kept, the outermost is %d", watch.loop.band(), outer));

    // A lock is possible only with vctrl outside the control window
    double vctrl = watch.loop.vctrl();
    bool inside = vctrl >= parameters.presets[0] && vctrl <= parameters.presets[2];
    if (!watch.locks.empty() && inside)
        return fail(format("locked at vctrl %.2f V with the target beyond every band", vctrl));
    if (!watch.locks.empty())
        return pass(format("flagged out of range on band %d; the loop then locked outside the window at %.2f V",
                           outer, vctrl));
    return pass(format("flagged out of range on band %d, no lock in 40 us", outer));
}

// Scale the bands so that the target lies 10% past the outermost band's window end
Outcome beyond_fast(const Parameters& tt) { return beyond(scaled(tt, 0.9 * 1e9 / band_high(tt, 0)), 20, 0); }

Outcome beyond_slow(const Parameters& tt) { return beyond(scaled(tt, 1.1 * 500e6 / band_low(tt, 7)), 10, 7); }

Outcome n_before_lock(const Parameters& parameters) {
    // Write N=18 in the middle of the first band search
    Watch watch(parameters);
    auto outcome = lock_from_reset(watch, parameters, 18, 7e-6);
    if (!outcome.pass)
        return outcome;
    int restarts = watch.read(address_restarts);
    if (restarts != 1)
        return fail(format("%d restarts for one write of N during the search", restarts));
    return pass("search restarted by the write, then " + outcome.reason);
}

Outcome n_changed_while_locked(const Parameters& parameters) {
    // Lock at N=16, then move to N=20, out of reach of the locked band's window
    Watch watch(parameters);
    auto outcome = lock_from_reset(watch, parameters, 16);
    if (!outcome.pass)
        return fail("no lock at N=16 first: " + outcome.reason);
    int first_band = watch.loop.band();
    double written = watch.loop.now();
    watch.write(address_n, 20);
    watch.run(4 * period);
    if (watch.losses.empty())
        return fail("lock flag held after N went to 20");
    if (!watch.run_until(lock_limit, [&] { return watch.loop.locked(); }))
        return fail("no lock within 30 us of writing N of 20");
    double relock = watch.loop.now() - written;

    // Check the frequency once the phase has settled
    watch.run(4e-6);
    if (!watch.loop.locked())
        return fail("lock flag dropped within 4 us of relocking");
    int band = watch.loop.band();
    double frequency = watch.loop.vco_hz();
    if (!holds(parameters, band, 1e9) || std::fabs(frequency / 1e9 - 1) > 1e-3)
        return fail(format("relocked on band %d at %.1f MHz", band, frequency / 1e6));
    return pass(format("lock dropped at the write, band %d to %d, relocked %.1f us later", first_band, band,
                       relock * 1e6));
}

Outcome no_lock_timeout(const Parameters& parameters) {
    // Pin the VCO 5% fast, so that every acquisition slips
    Watch watch(parameters);
    watch.loop.frequency_error(0, 0.05);
    watch.reset();

    // Read the slip total 5 us into the acquisition, seven windows of 1.6 slips each
    if (!watch.run_until(20e-6, [&] { return !watch.hold_releases.empty(); }))
        return fail("hold not released within 20 us of reset");
    watch.run(5e-6 - period);
    int slips = static_cast<signed char>(watch.read(address_slips));
    if (slips < 9 || slips > 13)
        return fail(format("slip total %d after 5 us at +5%%, expected 11", slips));
    watch.run(15e-6);
    if (!watch.locks.empty())
        return fail("locked with the VCO pinned 5% fast");
    if (watch.hold_releases.empty() || watch.hold_starts.size() < 2)
        return fail("no restart within 40 us of reset");
    double wait = watch.hold_starts[1] - watch.hold_releases[0];
    if (std::fabs(wait / period - timeout_cycles) > 2)
        return fail(format("restart %.2f us after releasing hold, expected 10 us", wait * 1e6));
    return pass(format("slip total %d after 5 us, no lock, search restarted %.2f us after releasing hold", slips,
                       wait * 1e6));
}

// Lock at N=16, apply a fault, and expect the lock to go between earliest and latest
Outcome lose_lock(const Parameters& parameters, const std::function<void(Loop&)>& fault, double earliest,
                  double latest, int expected_range_flag, const std::string& what) {
    Watch watch(parameters);
    auto outcome = lock_from_reset(watch, parameters, 16);
    if (!outcome.pass)
        return fail("no lock before the fault: " + outcome.reason);
    double applied = watch.loop.now();
    fault(watch.loop);
    watch.run(latest + period);
    if (watch.losses.empty())
        return fail(format("lock held %.2f us after %s", latest * 1e6, what.c_str()));
    double lost = watch.losses[0] - applied;
    if (lost < earliest)
        return fail(format("lock dropped %.2f us after %s, expected %.2f us or more", lost * 1e6, what.c_str(),
                           earliest * 1e6));
    if (watch.hold_starts.size() < 2)
        return fail("lock dropped without a restart of the search");

    // Let the new search finish
    watch.run(20e-6);
    int status = watch.read(address_status);
    if (watch.locks.size() != 1)
        return fail(format("locked again after %s", what.c_str()));
    if (expected_range_flag >= 0 && bool(status & status_out_of_range) != bool(expected_range_flag))
        return fail(format("out of range %s after the new search", expected_range_flag ? "not flagged" : "flagged"));
    return pass(format("lock dropped %.2f us after %s, search restarted", lost * 1e6, what.c_str()));
}

// A 3% offset slips a cycle every 33 ref cycles, the first at half of that from lock. The third
// slip then ends its window 83 to 115 cycles after the offset starts.
Outcome loss_of_lock(const Parameters& parameters) {
    return lose_lock(parameters, [](Loop& loop) { loop.frequency_error(loop.now(), 0.03); }, 80 * period,
                     119 * period, -1, "a steady 3% frequency offset");
}

// A stopped or fourfold fdiv slips 32 counts or more in the first window
Outcome fdiv_stopped(const Parameters& parameters) {
    return lose_lock(parameters, [](Loop& loop) { loop.override_fdiv(loop.now() + 2e-9, 0); }, 0, 36 * period, 1,
                     "fdiv stopped");
}

Outcome fdiv_fourfold(const Parameters& parameters) {
    return lose_lock(parameters, [](Loop& loop) { loop.override_fdiv(loop.now() + 2e-9, 4); }, 0, 36 * period, 1,
                     "fdiv at four times its target");
}

Outcome fdiv_displaced(const Parameters& parameters) {
    // Displace every fdiv edge within 20 ps, seeded
    Watch watch(parameters);
    watch.loop.displace_fdiv(20e-12);
    auto outcome = lock_from_reset(watch, parameters, 16);
    if (!outcome.pass)
        return outcome;
    watch.run(10e-6);
    int restarts = watch.read(address_restarts);
    if (restarts != 0 || !watch.losses.empty())
        return fail(format("%d restarts and %zu losses of lock", restarts, watch.losses.size()));
    return pass("fdiv edges within 20 ps of ref: " + outcome.reason + ", held 10 us more");
}

Outcome fdiv_on_reference(const Parameters& parameters) {
    // Force fdiv to 50 MHz on the ref edges, each edge moved within 20 ps, seeded
    Watch watch(parameters);
    watch.loop.displace_fdiv(20e-12);
    watch.reset();
    double edge = first_reference + std::ceil((watch.loop.now() - first_reference) / period + 1) * period;
    watch.loop.override_fdiv(edge, 1);
    if (!watch.run_until(2 * lock_limit, [&] { return watch.loop.locked(); }))
        return fail("no lock within 60 us with fdiv on the ref edges");
    int restarts = watch.read(address_restarts);
    double after = watch.loop.now() - watch.hold_releases.at(0);
    if (restarts != 0)
        return fail(format("%d restarts before lock", restarts));
    if (after < 128 * period || after > 132 * period)
        return fail(format("locked %.2f us after releasing hold, four windows take 2.56 us", after * 1e6));
    return pass(format("locked %.2f us after releasing hold, no restart", after * 1e6));
}

// Monitor

struct Point {
    int code;
    int ones;
    int cal;
};

struct Sweep {
    int status = 0;
    bool finished = false;
    double time = 0;
    std::vector<Point> points;
};

Sweep run_monitor(Watch& watch, double limit, const std::function<void(Watch&)>& during = {}) {
    Sweep sweep;
    watch.write(address_monitor, 1);
    double start = watch.loop.now();
    while (watch.loop.now() - start < limit) {
        if (during)
            during(watch);
        watch.run(2e-6);
        sweep.status = watch.read(address_status);
        if (sweep.status & status_done) {
            sweep.finished = true;
            break;
        }
    }
    sweep.time = watch.loop.now() - start;
    for (int index = 0; index < 16; ++index) {
        watch.write(address_point, index);
        Point point;
        point.code = watch.read(address_code);
        point.ones = watch.read(address_ones);
        point.cal = watch.read(address_cal_low) + 256 * watch.read(address_cal_high);
        sweep.points.push_back(point);
    }
    return sweep;
}

Outcome monitor_sweep(const Parameters& parameters) {
    const double sigma = 10e-12;
    Watch watch(parameters);
    watch.loop.monitor_edges(0, sigma);
    watch.reset();
    auto sweep = run_monitor(watch, 1e-3);
    if (!sweep.finished)
        return fail("monitor not done within 1 ms");
    if (sweep.status & (status_cal_error | status_range_flag | status_busy))
        return fail(format("status 0x%02x after the sweep", sweep.status));

    // Check the plateaus and the order of the points
    const auto& points = sweep.points;
    if (points.front().ones != samples || points.back().ones != 0)
        return fail(format("end points read %d and %d ones, not both plateaus", points.front().ones, points.back().ones));
    for (std::size_t i = 1; i < points.size(); ++i)
        if (points[i].code < points[i - 1].code)
            return fail(format("point %zu at code %d below its predecessor", i, points[i].code));

    // Check each calibration count against the ring period
    for (const auto& point : points) {
        double expected = cal_cycles * period / (16 * parameters.ring_period[point.code]);
        if (std::fabs(point.cal - expected) > 2)
            return fail(format("code %d counted %d, the ring gives %.1f", point.code, point.cal, expected));
    }

    // Differentiate the distribution on the model's chain delays
    double mean = 0, second = 0, total = 0;
    for (std::size_t i = 1; i < points.size(); ++i) {
        double share = double(points[i - 1].ones - points[i].ones) / samples;
        double offset = 0.5 * (parameters.chain_delay[points[i - 1].code] + parameters.chain_delay[points[i].code]) -
                        parameters.fixed_delay;
        mean += share * offset;
        second += share * offset * offset;
        total += share;
    }
    mean /= total;
    double found = std::sqrt(std::max(0.0, second / total - mean * mean));
    if (std::fabs(mean) > 5e-12 || std::fabs(found / sigma - 1) > 0.3)
        return fail(format("mean %.1f ps and sigma %.1f ps from the sweep of a 0 ps, 10 ps distribution", mean * 1e12,
                           found * 1e12));
    return pass(format("codes %d to %d, mean %.1f ps, sigma %.1f ps, calibration within 2 counts, %.0f us",
                       points.front().code, points.back().code, mean * 1e12, found * 1e12, sweep.time * 1e6));
}

Outcome ring_stopped(const Parameters& parameters) {
    // Stop the ring 5 us into the fourth calibration
    Watch watch(parameters);
    watch.loop.monitor_edges(0, 10e-12);
    watch.reset();
    double stopped = -1;
    auto sweep = run_monitor(watch, 1e-3, [&](Watch& running) {
        if (stopped < 0 && running.run_until(1e-3, [&] { return running.cal_starts >= 4; })) {
            stopped = running.loop.now() + 5e-6;
            running.loop.stop_ring(stopped);
        }
    });
    if (stopped < 0)
        return fail("the monitor never reached its fourth calibration");
    if (!sweep.finished)
        return fail("monitor not done within 1 ms of start after the ring stopped");
    if (!(sweep.status & status_cal_error))
        return fail(format("no calibration fault flagged (status 0x%02x)", sweep.status));
    for (int i = 0; i < 3; ++i)
        if (sweep.points[i].cal < 64)
            return fail(format("point %d calibrated to %d before the stop", i, sweep.points[i].cal));
    if (sweep.points[3].cal != 0)
        return fail(format("point 3 kept a count of %d from a stopped ring", sweep.points[3].cal));
    return pass("ring stopped in the fourth calibration, flagged, earlier counts kept");
}

Outcome ring_never_starts(const Parameters& parameters) {
    Watch watch(parameters);
    watch.loop.monitor_edges(0, 10e-12);
    watch.loop.stop_ring(0);
    watch.reset();
    auto sweep = run_monitor(watch, 1e-3);
    if (!sweep.finished)
        return fail("monitor not done within 1 ms with a dead ring");
    if (!(sweep.status & status_cal_error))
        return fail(format("no calibration fault flagged (status 0x%02x)", sweep.status));
    for (const auto& point : sweep.points)
        if (point.cal != 0)
            return fail("a calibration count from a dead ring");
    return pass(format("dead ring flagged %.0f us after start", sweep.time * 1e6));
}

Outcome plateau_past_end(const Parameters& parameters) {
    // Put the distribution one sigma inside either end of the chain
    const double sigma = 10e-12;
    std::vector<double> means = {parameters.chain_delay[0] - parameters.fixed_delay - sigma,
                                 parameters.chain_delay[127] - parameters.fixed_delay + sigma};
    for (double mean : means) {
        Watch watch(parameters);
        watch.loop.monitor_edges(mean, sigma);
        watch.reset();
        auto sweep = run_monitor(watch, 1e-3);
        if (!sweep.finished)
            return fail(format("monitor not done within 1 ms at a mean of %.0f ps", mean * 1e12));
        if (!(sweep.status & status_range_flag))
            return fail(format("no range flag at a mean of %.0f ps (status 0x%02x)", mean * 1e12, sweep.status));
        for (const auto& point : sweep.points)
            if (point.code || point.ones || point.cal)
                return fail(format("a distribution reported at a mean of %.0f ps", mean * 1e12));
    }
    return pass(format("range flagged at means of %.0f and %.0f ps, nothing reported", means[0] * 1e12,
                       means[1] * 1e12));
}

}  // namespace

int main(int argc, char** argv) {
    std::string path = "tests/cases/model_tt.txt";
    for (int i = 1; i < argc; ++i) {
        if (!std::strcmp(argv[i], "--parameters") && i + 1 < argc) {
            path = argv[++i];
        } else if (!std::strcmp(argv[i], "--seed") && i + 1 < argc) {
            seed = std::strtoull(argv[++i], nullptr, 10);
        } else {
            std::fprintf(stderr, "usage: weylock-logic-bench [--parameters FILE] [--seed N]\n");
            return 2;
        }
    }

    Parameters tt;
    try {
        tt = Parameters::read(path);
    } catch (const std::exception& failure) {
        std::fprintf(stderr, "weylock-logic-bench: %s\n", failure.what());
        return 1;
    }
    std::printf("parameters from %s, seed %llu\n", path.c_str(), static_cast<unsigned long long>(seed));

    const std::vector<std::pair<std::string, std::function<Outcome(const Parameters&)>>> cases{
        {"registers", registers},
        {"startup_sequence", startup_sequence},
        {"lock_n10", [](const Parameters& p) { return lock_case(p, 10); }},
        {"lock_n16", [](const Parameters& p) { return lock_case(p, 16); }},
        {"lock_n20", [](const Parameters& p) { return lock_case(p, 20); }},
        {"band_edge_outer", band_edge_outer},
        {"band_edge_inner", band_edge_inner},
        {"between_bands", between_bands},
        {"beyond_fast", beyond_fast},
        {"beyond_slow", beyond_slow},
        {"n_before_lock", n_before_lock},
        {"n_changed_while_locked", n_changed_while_locked},
        {"no_lock_timeout", no_lock_timeout},
        {"loss_of_lock", loss_of_lock},
        {"fdiv_stopped", fdiv_stopped},
        {"fdiv_fourfold", fdiv_fourfold},
        {"fdiv_displaced", fdiv_displaced},
        {"fdiv_on_reference", fdiv_on_reference},
        {"monitor_sweep", monitor_sweep},
        {"ring_stopped", ring_stopped},
        {"ring_never_starts", ring_never_starts},
        {"plateau_past_end", plateau_past_end},
    };

    // Run every case, keeping the failures in the count
    int failures = 0;
    for (const auto& [name, run] : cases) {
        std::clock_t start = std::clock();
        Outcome outcome;
        try {
            outcome = run(tt);
        } catch (const std::exception& failure) {
            outcome = fail(std::string("stopped: ") + failure.what());
        }
        double seconds = double(std::clock() - start) / CLOCKS_PER_SEC;
        if (!outcome.pass)
            ++failures;
        std::printf("%s %s: %s (%.1f s CPU)\n", outcome.pass ? "PASS" : "FAIL", name.c_str(), outcome.reason.c_str(),
                    seconds);
        std::fflush(stdout);
    }

    std::printf("failures = %d\n", failures);
    std::printf("cases = %zu\n", cases.size());
    return 0;
}
