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

// Logic constants that the checks rest on
constexpr double period = 20e-9;
constexpr int samples = monitor_cycles;
constexpr int cal_cycles = 1024;
constexpr double lock_limit = 30e-6;
constexpr double timeout_cycles = 500;
constexpr int lock_wait_cycles = 256;
constexpr int attempts = 4;
constexpr double first_reference = 10e-9;

std::uint64_t seed = 20261;

// VCD files of the logic in lock and in a sweep, for the flow's power
std::string lock_trace;
std::string sweep_trace;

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
        if (address == address_status && (value & status_done))
            done_seen = true;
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
    std::vector<double> monitor_starts;
    int cal_starts = 0;
    bool done_seen = false;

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
        if (controls.mon_en && !mon_en) monitor_starts.push_back(loop.now());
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
        mon_en = controls.mon_en;
    }

    bool hold = false;
    bool locked = false;
    bool mon_cal = false;
    bool mon_en = false;
    bool vco_en = false;
    bool pfd_en = false;
    int band = 3;
    int sel = 1;
};

// Lock from reset at N, checked on the phase record as well as on the flag
Outcome lock_from_reset(Watch& watch, const Parameters& parameters, int n, double write_at = 0,
                        const std::function<void(Watch&)>& at_lock = {}) {
    watch.reset();
    if (write_at > 0)
        watch.run(write_at);
    if (n != 16 || write_at > 0)
        watch.write(address_n, n);
    if (!watch.run_until(2 * lock_limit, [&] { return watch.loop.locked(); }))
        return fail(format("no lock within %.0f us of reset", 2 * lock_limit * 1e6));
    double lock_time = watch.since_reset();
    if (at_lock)
        at_lock(watch);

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

// Lock, then check the extra condition. At N=16 the trace runs from reset to 20 us after lock,
// because the flow replays it on the gate netlist, which can only start from reset.
Outcome lock_case(const Parameters& parameters, int n) {
    Watch watch(parameters);
    bool tracing = n == 16 && !lock_trace.empty();
    double traced = 0;
    if (tracing)
        watch.loop.trace(lock_trace);
    auto outcome = lock_from_reset(watch, parameters, n, 0, [&](Watch& locked) { traced = locked.loop.now(); });
    if (!outcome.pass)
        return outcome;
    int restarts = watch.read(address_restarts);
    if (restarts != 0)
        return fail(format("%d restarts before lock", restarts));
    if (tracing) {
        watch.run(traced + 20e-6 - watch.loop.now());
        watch.loop.end_trace();
        if (!watch.loop.locked())
            return fail("lock dropped in the traced 20 us");
        outcome.reason += format(", %.1f us in lock written to %s", (watch.loop.now() - traced) * 1e6,
                                 lock_trace.c_str());
    }
    return outcome;
}

// Outputs of the logic in reset, empty when every one holds its reset value
std::string reset_outputs(const Controls& controls) {
    std::string wrong;
    auto expect = [&](const char* name, int value, int expected) {
        if (value != expected)
            wrong += format(" %s %d (expected %d)", name, value, expected);
    };
    expect("vco_en", controls.vco_en, 0);
    expect("hold", controls.hold, 0);
    expect("sel", controls.sel, 1);
    expect("pfd_en", controls.pfd_en, 0);
    expect("band", controls.band, 3);
    expect("m", controls.m, 8);
    expect("mon_en", controls.mon_en, 0);
    expect("mon_cal", controls.mon_cal, 0);
    expect("mon_code", controls.mon_code, 0);
    expect("locked", controls.locked, 0);
    return wrong;
}

// Every address after reset, empty when each reads its reset value
std::string reset_registers(Watch& watch) {
    const int expected[16] = {16, 0, 0, 3, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0};
    std::string wrong;
    for (int address = 0; address < 16; ++address) {
        int value = watch.read(address);
        if (value != expected[address])
            wrong += format(" address %d 0x%02x (expected 0x%02x)", address, value, expected[address]);
    }
    return wrong;
}

// Cases

Outcome registers(const Parameters& parameters) {
    Watch watch(parameters);
    watch.reset();

    // Read every address after reset
    auto wrong = reset_registers(watch);
    if (!wrong.empty())
        return fail("after reset:" + wrong);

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

    // Ignore writes to read-only addresses
    for (int address : {address_status, address_band, address_slips, address_restarts, address_point, address_code,
                        address_ones, address_cal_low, address_cal_high, 0xb, 0xf}) {
        watch.write(address, 0xff);
        int value = watch.read(address);
        int allowed = address == address_status ? status_searching : address == address_band ? 7 : 0;
        if (value & ~allowed)
            return fail(format("address %d reads 0x%02x after a write of 0xff", address, value));
    }
    if (watch.read(address_monitor) != 0)
        return fail("the monitor address reads nonzero with no start written");
    return pass("reset values, N filter and read-only addresses as mapped");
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

struct Sweep {
    int status = 0;   // STATUS once the monitor is idle again
    int monitor = 0;  // MONITOR at the same time
    bool finished = false;
    double time = 0;
    std::vector<MonitorPoint> points;
};

// Take each point as it is presented and release it, until the monitor is idle
Sweep take_points(Watch& watch, double limit, const std::function<void(Watch&)>& during = {}) {
    Sweep sweep;
    double start = watch.loop.now();
    while (watch.loop.now() - start < limit) {
        if (during)
            during(watch);
        watch.run(2e-6);
        MonitorPoint point;
        if (take_point(watch.loop, point))
            sweep.points.push_back(point);
        sweep.status = watch.read(address_status);
        if (!(sweep.status & status_busy)) {
            sweep.finished = true;
            break;
        }
    }
    sweep.time = watch.loop.now() - start;
    sweep.monitor = watch.read(address_monitor);
    return sweep;
}

Sweep run_monitor(Watch& watch, double limit, const std::function<void(Watch&)>& during = {}) {
    watch.write(address_monitor, monitor_start);
    return take_points(watch, limit, during);
}

// A whole sweep of a distribution of the given mean and sigma
Outcome check_sweep(const Sweep& sweep, const Parameters& parameters, double expected_mean, double sigma) {
    if (!sweep.finished)
        return fail("monitor not idle within 1 ms of the start");
    if (sweep.status & (status_cal_error | status_range_flag | status_aborted) || !(sweep.status & status_done))
        return fail(format("status 0x%02x after the sweep", sweep.status));
    const auto& points = sweep.points;
    if (points.size() != 16)
        return fail(format("%zu points presented, expected 16", points.size()));
    for (std::size_t i = 0; i < points.size(); ++i)
        if (points[i].index != int(i))
            return fail(format("point %zu presented with index %d", i, points[i].index));

    // Check the plateaus and the order of the points. The latch reads one for a feedback edge
    // ahead of the delayed reference, whose delay rises with the code, so the ones rise too.
    if (points.front().ones != 0 || points.back().ones != samples)
        return fail(format("end points read %d and %d ones, not both plateaus", points.front().ones, points.back().ones));
    for (std::size_t i = 1; i < points.size(); ++i) {
        if (points[i].code < points[i - 1].code)
            return fail(format("point %zu at code %d below its predecessor", i, points[i].code));
        if (points[i].ones < points[i - 1].ones - 2 * std::sqrt(double(samples)))
            return fail(format("point %zu reads %d ones after %d, not a distribution", i, points[i].ones,
                               points[i - 1].ones));
    }

    // Check each calibration count against the ring period
    for (const auto& point : points) {
        double expected = cal_cycles * period / (16 * parameters.ring_period[point.code]);
        if (std::fabs(point.cal - expected) > 2)
            return fail(format("code %d counted %d, the ring gives %.1f", point.code, point.cal, expected));
    }

    // Differentiate the distribution on the model's chain delays
    double mean = 0, second = 0, total = 0;
    for (std::size_t i = 1; i < points.size(); ++i) {
        double share = double(points[i].ones - points[i - 1].ones) / samples;
        double offset = 0.5 * (parameters.chain_delay[points[i - 1].code] + parameters.chain_delay[points[i].code]) -
                        parameters.fixed_delay;
        mean += share * offset;
        second += share * offset * offset;
        total += share;
    }
    mean /= total;
    double found = std::sqrt(std::max(0.0, second / total - mean * mean));
    if (std::fabs(mean - expected_mean) > 5e-12 || std::fabs(found / sigma - 1) > 0.3)
        return fail(format("mean %.1f ps and sigma %.1f ps from the sweep of a %.0f ps, %.0f ps distribution",
                           mean * 1e12, found * 1e12, expected_mean * 1e12, sigma * 1e12));
    return pass(format("codes %d to %d, mean %.1f ps, sigma %.1f ps, calibration within 2 counts, %.0f us",
                       points.front().code, points.back().code, mean * 1e12, found * 1e12, sweep.time * 1e6));
}

// Lock at N=16 with the latch fed a seeded distribution, then wait out the lock wait
Outcome lock_for_monitor(Watch& watch, const Parameters& parameters, double mean, double sigma) {
    watch.loop.monitor_edges(mean, sigma);
    auto outcome = lock_from_reset(watch, parameters, 16);
    if (!outcome.pass)
        return fail("no lock before the sweep: " + outcome.reason);
    watch.run(2e-6);
    return outcome;
}

Outcome whole_sweep(const Parameters& parameters) {
    const double sigma = 10e-12;
    Watch watch(parameters);

    // Trace from reset, so that the flow can replay the sweep on the gate netlist
    if (!sweep_trace.empty())
        watch.loop.trace(sweep_trace);
    auto locked = lock_for_monitor(watch, parameters, 0, sigma);
    if (!locked.pass)
        return locked;
    auto sweep = run_monitor(watch, 1e-3);
    watch.loop.end_trace();
    if (watch.done_seen && !(sweep.status & status_done))
        return fail("done read during the sweep");
    auto outcome = check_sweep(sweep, parameters, 0, sigma);
    if (outcome.pass && !sweep_trace.empty())
        outcome.reason += ", written to " + sweep_trace;
    return outcome;
}

Outcome ring_stopped(const Parameters& parameters) {
    // Stop the ring 5 to 7 us into the fourth calibration
    Watch watch(parameters);
    auto locked = lock_for_monitor(watch, parameters, 0, 10e-12);
    if (!locked.pass)
        return locked;
    double stopped = -1;
    auto sweep = run_monitor(watch, 1e-3, [&](Watch& running) {
        if (stopped < 0 && running.cal_starts >= 4) {
            stopped = running.loop.now() + 5e-6;
            running.loop.stop_ring(stopped);
        }
    });
    if (stopped < 0)
        return fail("the monitor never reached its fourth calibration");
    if (!sweep.finished)
        return fail("monitor not idle within 1 ms of start after the ring stopped");
    if (!(sweep.status & status_cal_error) || (sweep.status & status_done) || watch.done_seen)
        return fail(format("no calibration fault flagged, or done read (status 0x%02x)", sweep.status));
    if (sweep.points.size() != 3)
        return fail(format("%zu points presented, the first three calibrate before the stop", sweep.points.size()));
    for (const auto& point : sweep.points)
        if (point.cal < 64)
            return fail(format("point %d calibrated to %d before the stop", point.index, point.cal));
    if (watch.read(address_cal_low) || watch.read(address_cal_high))
        return fail("a calibration count reads after the stop");
    return pass("ring stopped in the fourth calibration, flagged, three points presented before it");
}

Outcome ring_never_starts(const Parameters& parameters) {
    Watch watch(parameters);
    watch.loop.stop_ring(0);
    auto locked = lock_for_monitor(watch, parameters, 0, 10e-12);
    if (!locked.pass)
        return locked;
    auto sweep = run_monitor(watch, 1e-3);
    if (!sweep.finished)
        return fail("monitor not idle within 1 ms with a dead ring");
    if (!(sweep.status & status_cal_error) || (sweep.status & status_done))
        return fail(format("no calibration fault flagged (status 0x%02x)", sweep.status));
    if (!sweep.points.empty())
        return fail("a point presented from a dead ring");
    return pass(format("dead ring flagged %.0f us after start", sweep.time * 1e6));
}

Outcome plateau_past_end(const Parameters& parameters) {
    // Put the distribution one sigma inside either end of the chain
    const double sigma = 10e-12;
    std::vector<double> means = {parameters.chain_delay[0] - parameters.fixed_delay - sigma,
                                 parameters.chain_delay[127] - parameters.fixed_delay + sigma};
    for (double mean : means) {
        Watch watch(parameters);
        auto locked = lock_for_monitor(watch, parameters, mean, sigma);
        if (!locked.pass)
            return locked;
        auto sweep = run_monitor(watch, 1e-3);
        if (!sweep.finished)
            return fail(format("monitor not idle within 1 ms at a mean of %.0f ps", mean * 1e12));
        if (!(sweep.status & status_range_flag) || (sweep.status & status_done))
            return fail(format("no range flag at a mean of %.0f ps (status 0x%02x)", mean * 1e12, sweep.status));
        if (!sweep.points.empty())
            return fail(format("a point presented at a mean of %.0f ps", mean * 1e12));
    }
    return pass(format("range flagged at means of %.0f and %.0f ps, nothing presented", means[0] * 1e12,
                       means[1] * 1e12));
}

// Mode changes

// Lock lost in point 4 of a sweep: the sweep must stop with the sticky abort, never read done,
// and a new start after relock must clear it and give a whole distribution
Outcome lock_lost_in_sweep(const Parameters& parameters) {
    const double sigma = 10e-12;
    Watch watch(parameters);
    auto locked = lock_for_monitor(watch, parameters, 0, sigma);
    if (!locked.pass)
        return locked;

    // Pin the VCO 3% fast once point 4 is under way, and free it 2 us after lock drops
    double pinned = -1;
    auto sweep = run_monitor(watch, 1e-3, [&](Watch& running) {
        if (pinned < 0 && running.loop.controls().mon_en && running.read(address_point) == 4) {
            pinned = running.loop.now();
            running.loop.frequency_error(pinned, 0.03);
        }
    });
    if (pinned < 0)
        return fail("the sweep never reached point 4");
    if (watch.losses.empty())
        return fail("lock held with the VCO 3% fast");
    double lost = watch.losses[0];
    watch.loop.release_frequency(lost + 2e-6);
    if (!sweep.finished)
        return fail("monitor still busy after lock dropped");
    if (sweep.points.size() != 4)
        return fail(format("%zu points presented before lock dropped in point 4", sweep.points.size()));
    if (watch.done_seen || (sweep.status & status_done) || !(sweep.status & status_aborted))
        return fail(format("status 0x%02x after lock dropped in the sweep", sweep.status));
    if (watch.loop.controls().mon_en || (sweep.monitor & monitor_ready))
        return fail("the monitor still runs or presents a point after the abort");

    // Relock, keeping the abort
    if (!watch.run_until(lock_limit, [&] { return watch.loop.locked(); }))
        return fail("no relock within 30 us of the loss");
    double relock = watch.loop.now() - lost;
    int status = watch.read(address_status);
    if (status != (status_locked | status_aborted))
        return fail(format("status 0x%02x after relock, expected locked and aborted", status));

    // An accepted start clears the abort, and the next sweep is whole
    watch.write(address_monitor, monitor_start);
    watch.run(2 * period);
    status = watch.read(address_status);
    if ((status & status_aborted) || !(status & status_busy))
        return fail(format("status 0x%02x after a new start in lock", status));
    auto again = take_points(watch, 1e-3);
    if (watch.done_seen && !(again.status & status_done))
        return fail("done read during the second sweep");
    auto second = check_sweep(again, parameters, 0, sigma);
    if (!second.pass)
        return fail("second sweep: " + second.reason);
    return pass(format("lock dropped %.2f us after the VCO went 3%% fast in point 4, sweep aborted with 4 points "
                       "taken, status 0x%02x after relocking %.1f us later, second sweep whole",
                       (lost - pinned) * 1e6, status_locked | status_aborted, relock * 1e6));
}

// A start during the band search is refused, and the next accepted start clears the refusal
Outcome monitor_before_lock(const Parameters& parameters) {
    Watch watch(parameters);
    watch.loop.monitor_edges(0, 10e-12);
    watch.reset();
    if (!watch.run_until(12e-6, [&] { return watch.loop.controls().hold && !watch.band_changes.empty(); }))
        return fail("no band search within 12 us of reset");
    watch.write(address_monitor, monitor_start);
    watch.run(2 * period);
    int monitor = watch.read(address_monitor);
    int status = watch.read(address_status);
    if (monitor != monitor_refused_unlocked || (status & status_busy))
        return fail(format("monitor 0x%02x and status 0x%02x after a start in the search", monitor, status));
    if (!watch.run_until(lock_limit, [&] { return watch.loop.locked(); }))
        return fail("no lock after the refused start");
    watch.run(lock_wait_cycles * period + 2e-6);
    if (!watch.monitor_starts.empty())
        return fail("the monitor ran after a refused start");

    // Start in lock
    watch.write(address_monitor, monitor_start);
    watch.run(2 * period);
    monitor = watch.read(address_monitor);
    status = watch.read(address_status);
    if (monitor != 0 || !(status & status_busy) || !watch.loop.controls().mon_en)
        return fail(format("monitor 0x%02x and status 0x%02x after a start in lock", monitor, status));
    return pass("refused in the search, not run at lock, taken in lock with the refusal cleared");
}

// A start written on the cycle that lock is declared is held for the lock wait
Outcome monitor_at_lock(const Parameters& parameters) {
    Watch watch(parameters);
    watch.loop.monitor_edges(0, 10e-12);
    int held = -1;
    auto outcome = lock_from_reset(watch, parameters, 16, 0, [&](Watch& locked) {
        locked.write(address_monitor, monitor_start);
        held = locked.read(address_monitor);
    });
    if (!outcome.pass)
        return outcome;
    if (held != monitor_waiting)
        return fail(format("monitor 0x%02x after a start at lock, expected waiting", held));
    double declared = watch.locks.at(0);
    if (!watch.run_until(lock_wait_cycles * period, [&] { return !watch.monitor_starts.empty(); }) &&
        watch.monitor_starts.empty())
        return fail("the held start did not begin within the lock wait");
    double began = watch.monitor_starts.at(0) - declared;
    if (began < 250 * period || began > (lock_wait_cycles + 4) * period)
        return fail(format("sweep began %.0f cycles after lock, expected 250 to %d", began / period,
                           lock_wait_cycles + 4));
    int status = watch.read(address_status);
    if (!(status & status_busy) || watch.read(address_monitor) != 0)
        return fail(format("status 0x%02x once the held start began", status));
    return pass(format("start held, sweep began %.2f us after lock was declared", began * 1e6));
}

// A second start while the sweep ranges is refused and leaves the sweep running
Outcome monitor_second_start(const Parameters& parameters) {
    Watch watch(parameters);
    auto locked = lock_for_monitor(watch, parameters, 0, 10e-12);
    if (!locked.pass)
        return locked;
    watch.write(address_monitor, monitor_start);
    if (!watch.run_until(20e-6, [&] { return watch.loop.controls().mon_code != 64; }))
        return fail("the sweep never left its first code");
    int code = watch.loop.controls().mon_code;
    watch.write(address_monitor, monitor_start);
    watch.run(20 * period);
    int monitor = watch.read(address_monitor);
    int status = watch.read(address_status);
    if (monitor != monitor_refused_busy || !(status & status_busy))
        return fail(format("monitor 0x%02x and status 0x%02x after a second start", monitor, status));
    if (watch.loop.controls().mon_code != code || watch.monitor_starts.size() != 1)
        return fail(format("the sweep restarted: code %d became %d", code, watch.loop.controls().mon_code));
    return pass(format("second start refused at code %d, sweep kept its code", code));
}

// Pulse rst_n and expect every output and register at its reset value at once
Outcome pulse_reset(Watch& watch) {
    watch.loop.reset(2);
    auto wrong = reset_outputs(watch.loop.controls());
    if (!wrong.empty())
        return fail("outputs after the reset pulse:" + wrong);
    watch.run(4 * period);
    wrong = reset_registers(watch);
    if (!wrong.empty())
        return fail("registers after the reset pulse:" + wrong);
    return pass("");
}

// Relock at N=16 from a reset pulse within the lock time
Outcome relock_after_reset(Watch& watch) {
    if (!watch.run_until(lock_limit, [&] { return watch.loop.locked(); }))
        return fail("no lock within 30 us of the reset pulse");
    double relock = watch.since_reset();
    double frequency = watch.loop.vco_hz();
    if (watch.read(address_restarts) != 0 || std::fabs(frequency / 800e6 - 1) > 2e-3)
        return fail(format("relocked at %.1f MHz after restarts", frequency / 1e6));
    return pass(format("%.1f us", relock * 1e6));
}

Outcome reset_in_search(const Parameters& parameters) {
    Watch watch(parameters);
    watch.reset();
    watch.write(address_n, 20);
    if (!watch.run_until(12e-6, [&] { return watch.band_changes.size() >= 2; }))
        return fail("no band search within 12 us of reset");
    int band = watch.loop.band();
    auto pulse = pulse_reset(watch);
    if (!pulse.pass)
        return pulse;
    auto relock = relock_after_reset(watch);
    if (!relock.pass)
        return relock;
    return pass(format("reset on band %d of the search at N=20: reset values at once, relocked at N=16 %s later",
                       band, relock.reason.c_str()));
}

Outcome reset_in_sweep(const Parameters& parameters) {
    Watch watch(parameters);
    auto locked = lock_for_monitor(watch, parameters, 0, 10e-12);
    if (!locked.pass)
        return locked;
    auto sweep = run_monitor(watch, 1e-3, [&](Watch& running) {
        if (running.cal_starts >= 2 && running.loop.controls().mon_en) {
            auto pulse = pulse_reset(running);
            if (!pulse.pass)
                throw std::runtime_error(pulse.reason);
        }
    });
    if (watch.cal_starts < 2)
        return fail("the sweep never reached its second calibration");
    const int monitor_status = status_busy | status_done | status_aborted | status_cal_error | status_range_flag;
    if (!sweep.finished || (sweep.status & monitor_status) || sweep.monitor != 0 || watch.done_seen)
        return fail(format("status 0x%02x and monitor 0x%02x after the reset pulse", sweep.status, sweep.monitor));
    auto relock = relock_after_reset(watch);
    if (!relock.pass)
        return relock;
    return pass(format("reset in the second point of a sweep: monitor off at once, reset values, relocked %s later",
                       relock.reason.c_str()));
}

// N written after hold is released and before lock restarts the search once
Outcome n_in_acquisition(const Parameters& parameters) {
    Watch watch(parameters);
    watch.reset();
    if (!watch.run_until(20e-6, [&] { return !watch.hold_releases.empty(); }))
        return fail("hold not released within 20 us of reset");
    watch.run(0.5e-6);
    if (watch.loop.locked())
        return fail("locked within 0.5 us of releasing hold");
    double written = watch.loop.now();
    watch.write(address_n, 18);
    watch.run(2 * period);
    if (!watch.loop.controls().hold)
        return fail("the search did not restart on the write");
    if (!watch.run_until(lock_limit, [&] { return watch.loop.locked(); }))
        return fail("no lock within 30 us of the write");
    double relock = watch.loop.now() - written;
    watch.run(2e-6);
    int restarts = watch.read(address_restarts);
    double frequency = watch.loop.vco_hz();
    if (restarts != 1 || std::fabs(frequency / 900e6 - 1) > 2e-3)
        return fail(format("%d restarts, VCO at %.1f MHz for N=18", restarts, frequency / 1e6));
    return pass(format("search restarted at the write, locked at 900 MHz %.1f us later, one restart", relock * 1e6));
}

// N written in the bias wait is taken without a restart
Outcome n_in_bias_wait(const Parameters& parameters) {
    Watch watch(parameters);
    auto outcome = lock_from_reset(watch, parameters, 12, 1e-6);
    if (!outcome.pass)
        return outcome;
    if (!watch.hold_starts.empty() && watch.hold_starts[0] - watch.loop.reset_release() < 1.5e-6)
        return fail("hold began before the bias wait ended");
    int restarts = watch.read(address_restarts);
    if (restarts != 0)
        return fail(format("%d restarts for a write of N in the bias wait", restarts));
    return pass("N=12 taken 1 us into the bias wait, no restart, " + outcome.reason);
}

// A target that band 0 misses even at the rail stops restarting after four attempts and keeps
// out_of_range
Outcome out_of_range_restarts(const Parameters& tt) {
    auto parameters = scaled(tt, 0.6 * 1e9 / band_high(tt, 0));
    Watch watch(parameters);
    watch.reset();
    watch.write(address_n, 20);
    watch.run(200e-6);
    int status = watch.read(address_status);
    int restarts = watch.read(address_restarts);
    if (!(status & status_out_of_range) || (status & status_searching))
        return fail(format("status 0x%02x after 200 us beyond every band", status));
    if (!watch.locks.empty())
        return fail(format("locked at %.0f MHz with band 0 topping at 600 MHz", watch.loop.vco_hz() / 1e6));
    if (restarts != attempts - 1 || int(watch.hold_starts.size()) != attempts)
        return fail(format("%d restarts and %zu searches in 200 us, expected %d and %d", restarts,
                           watch.hold_starts.size(), attempts - 1, attempts));
    double last = watch.hold_starts.back() - watch.loop.reset_release();
    if (!watch.loop.controls().pfd_en || watch.loop.controls().hold)
        return fail("the loop left acquisition after the last attempt");
    return pass(format("%d restarts, the last search %.1f us after reset, then none to 200 us, out of range kept",
                       restarts, last * 1e6));
}

}  // namespace

int main(int argc, char** argv) {
    std::string path = "tests/cases/model_tt.txt";
    for (int i = 1; i < argc; ++i) {
        if (!std::strcmp(argv[i], "--parameters") && i + 1 < argc) {
            path = argv[++i];
        } else if (!std::strcmp(argv[i], "--seed") && i + 1 < argc) {
            seed = std::strtoull(argv[++i], nullptr, 10);
        } else if (!std::strcmp(argv[i], "--vcd") && i + 1 < argc) {
            lock_trace = argv[++i];
        } else if (!std::strcmp(argv[i], "--vcd-sweep") && i + 1 < argc) {
            sweep_trace = argv[++i];
        } else {
            std::fprintf(stderr,
                         "usage: weylock-logic-bench [--parameters FILE] [--seed N] [--vcd FILE] [--vcd-sweep FILE]\n");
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
        {"monitor_sweep", whole_sweep},
        {"ring_stopped", ring_stopped},
        {"ring_never_starts", ring_never_starts},
        {"plateau_past_end", plateau_past_end},
        {"lock_lost_in_sweep", lock_lost_in_sweep},
        {"monitor_before_lock", monitor_before_lock},
        {"monitor_at_lock", monitor_at_lock},
        {"monitor_second_start", monitor_second_start},
        {"reset_in_search", reset_in_search},
        {"reset_in_sweep", reset_in_sweep},
        {"n_in_acquisition", n_in_acquisition},
        {"n_in_bias_wait", n_in_bias_wait},
        {"out_of_range_restarts", out_of_range_restarts},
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
