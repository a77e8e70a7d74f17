// Event-driven loop model
#pragma once

#include <array>
#include <complex>
#include <cstdint>
#include <functional>
#include <memory>
#include <queue>
#include <random>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "curve.hpp"

namespace weylock::model {

struct ModelError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Oscillator frequency over vctrl for one band code
struct BandTable {
    std::vector<double> vctrl;      // V, rising
    std::vector<double> frequency;  // Hz at the VCO output
};

// Block values of one corner. Times in seconds, currents in amperes, resistance in ohms.
struct Parameters {
    double vdd = 1.8;
    double reference_hz = 50e6;
    std::array<BandTable, 8> bands;

    // Pump current against vctrl, both positive
    std::vector<double> pump_vctrl;
    std::vector<double> pump_up;
    std::vector<double> pump_down;

    double r1 = 21.8e3;
    double c1 = 32e-12;
    double c2 = 1.6e-12;
    double reset_pulse = 250e-12;    // both PFD outputs stay on this long after the later edge
    double divider_delay = 300e-12;  // VCO edge to fdiv edge
    double hold_current = 50e-6;
    std::array<double, 3> presets{0.45, 0.9, 1.35};  // sel 0, 1, 2

    // Monitor: variable chain delay at each mon_code, the fixed chain delay, and the
    // period of the closed ring at each code (mon_clk is the ring divided by 16)
    std::array<double, 128> chain_delay{};
    double fixed_delay = 0;
    std::array<double, 128> ring_period{};
    double latch_delay = 300e-12;    // delayed reference edge to a settled mon_q

    // Plain text: a title line, then one "key values..." line each. Any unknown key, missing
    // key, wrong count or bad number makes read() throw.
    static Parameters read(const std::string& path);
    void write(const std::string& path, const std::string& title) const;

    // Checked ranges and orderings, with a reason in the exception
    void check() const;
};

// Frequency of a band at vctrl, monotone cubic through its table, extended along its end
// slopes past its ends and never below zero
double band_frequency(const BandTable& band, double vctrl);
double band_slope(const BandTable& band, double vctrl);  // Hz per volt

// Pump currents at vctrl, linear between points and falling to zero at the rails past them
double pump_up(const Parameters& parameters, double vctrl);
double pump_down(const Parameters& parameters, double vctrl);

// One phase sample a reference edge: fdiv edge minus ref edge, so positive means feedback late
struct PhaseError {
    double time;
    double error;
};

// Logic outputs as the analog part last saw them
struct Controls {
    bool vco_en = false;
    bool hold = false;
    int sel = 1;
    bool pfd_en = false;
    int band = 0;
    int m = 8;
    bool mon_en = false;
    bool mon_cal = false;
    int mon_code = 0;
    bool locked = false;
    int reg_rdata = 0;
};

// Inputs of the logic as the loop drives them
struct LogicInputs {
    bool ref_clk = false;
    bool rst_n = false;
    bool fdiv = false;
    bool mon_clk = false;
    bool mon_q = false;
    bool reg_we = false;
    int reg_addr = 0;
    int reg_wdata = 0;
};

// Register map of rtl/regs.sv. N is written as N itself.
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
constexpr int status_aborted = 0x80;

// MONITOR: writes start and release, reads the point handshake and the refusals
constexpr int monitor_start = 0x01;
constexpr int monitor_release = 0x02;
constexpr int monitor_ready = 0x01;
constexpr int monitor_waiting = 0x02;
constexpr int monitor_refused_unlocked = 0x04;
constexpr int monitor_refused_busy = 0x08;

class Logic;

// Loop around the Verilated weylock_logic, or around fixed controls with the logic bypassed.
// Reference rising edges fall at 10 ns plus whole reference periods.
class Loop {
public:
    Loop(const Parameters& parameters, std::uint64_t seed);              // with the logic
    Loop(const Parameters& parameters, const Controls& fixed, std::uint64_t seed);  // logic bypassed
    ~Loop();
    Loop(const Loop&) = delete;
    Loop& operator=(const Loop&) = delete;

    // rst_n low for this many reference cycles, then high
    void reset(int cycles = 10);
    double reset_release() const { return reset_release_; }

    // Register port, sampled on the rising ref edge. Each call runs the loop up to the next
    // rising ref edge, and read_register returns reg_rdata after it. The logic's reset
    // synchronizer drops writes on the first two rising edges after reset is released.
    void write_register(int address, int data);
    int read_register(int address);

    void run(double seconds);
    void run_until(double time);
    double now() const { return now_; }

    bool locked() const { return controls_.locked; }
    double vctrl() const { return vctrl_; }
    double vc1() const { return vc1_; }
    int band() const { return controls_.band; }
    const Controls& controls() const { return controls_; }
    double vco_hz() const;  // present VCO frequency

    // Rising edges so far, and the phase error of each reference edge that has an fdiv edge
    // within half a reference period. Edges in the first and last half period may lack one.
    const std::vector<double>& reference_edges() const { return reference_edges_; }
    const std::vector<double>& feedback_edges() const { return feedback_edges_; }
    std::vector<PhaseError> phase_errors() const;
    std::vector<PhaseError> phase_errors(double from, double to) const;

    // Set the filter, and place the next fdiv rising edge at the next ref rising edge plus
    // first_error. Use this on a bypassed loop before it runs.
    void start(double vctrl, double vc1, double first_error);

    // Stimuli. Times are absolute, in seconds from the start of the run, and an override must
    // start 1 ns or more ahead. Without monitor_edges the latch samples the loop's own fdiv.
    void override_fdiv(double at, double multiple);  // free-running at multiple x reference_hz, 0 stopped
    void release_fdiv(double at);                    // back to the divider
    void displace_fdiv(double bound);                // each fdiv edge moved uniformly within +-bound (seeded)
    void frequency_error(double at, double relative);  // VCO pinned at (1 + relative) 2 m reference_hz
    void release_frequency(double at);               // VCO back on its band curve
    void monitor_edges(double mean, double sigma);   // seeded Gaussian fdiv edge against ref at the latch
    void monitor_set(double mean, const std::vector<double>& displacements);  // the set's edges in turn, one a cycle
    void stop_ring(double at);                       // at <= 0: the ring never starts

    // VCD of the logic's hierarchy from now until end_trace or the loop's end
    void trace(const std::string& path);
    void end_trace();

private:
    struct Event {
        double time;
        long order;
        int kind;
        double value;
        long generation;
        bool operator>(const Event& other) const {
            return time != other.time ? time > other.time : order > other.order;
        }
    };
    using Queue = std::priority_queue<Event, std::vector<Event>, std::greater<Event>>;

    void advance(double until);
    double next_rising_time() const;
    void step_analog(double until);
    void handle(const Event& event);
    void evolve(double dt, double& vctrl, double& vc1) const;
    double phase_gain(double dt) const;
    double frequency_at(double vctrl) const;
    double pump_current() const;
    double hold_target() const;
    void schedule(double time, int kind, double value = 0, long generation = 0);
    void emit_fdiv(double ideal, bool rising);
    void set_fdiv(bool rising);
    void pfd_edge(bool reference);
    void eval_logic();
    void apply(const Controls& next);
    void update_ring();
    bool fdiv_level_at(double time) const;

    Parameters parameters_;
    std::vector<Curve> curves_;
    std::unique_ptr<Logic> logic_;
    LogicInputs inputs_;
    bool bypass_ = false;
    Controls controls_;
    std::mt19937_64 random_;
    Queue queue_;
    long order_ = 0;

    double now_ = 0;
    double vctrl_ = 0;
    double vc1_ = 0;
    double reset_release_ = 0;
    double reference_period_ = 20e-9;
    long reference_count_ = 0;  // reference edges so far, both directions

    // VCO phase in cycles, and the phase of the next divider output edge
    double phase_ = 0;
    double next_crossing_ = 0;
    bool next_rises_ = true;
    bool pinned_ = false;
    double pinned_relative_ = 0;
    bool holding_ = false;  // hold driver has reached its preset and acts as a voltage source

    // PFD
    bool up_ = false;
    bool down_ = false;
    bool resetting_ = false;

    // fdiv at the PFD and the logic
    bool fdiv_ = false;
    bool overridden_ = false;
    double override_multiple_ = 0;
    long fdiv_generation_ = 0;
    double displacement_bound_ = 0;

    // Ring, prescaler and latch
    bool ring_running_ = false;
    bool ring_dead_ = false;
    double ring_phase_ = 0;  // ring periods since the last mon_clk edge
    bool synthetic_edges_ = false;
    double edge_mean_ = 0;
    double edge_sigma_ = 0;
    std::vector<double> edge_set_;
    std::size_t edge_next_ = 0;

    std::vector<double> reference_edges_;
    std::vector<double> feedback_edges_;
    std::vector<std::pair<double, bool>> fdiv_history_;
};

// Small-signal loop at one lock point
struct LinearLoop {
    double icp = 14e-6;   // A
    double kvco = 300e6;  // Hz/V
    double r1 = 21.8e3;
    double c1 = 32e-12;
    double c2 = 1.6e-12;
    int n = 16;
};

// G(s) = (Icp / 2 pi) Z(s) (2 pi Kvco / s) / N and H(s) = N G / (1 + G), at s = j 2 pi hz
std::complex<double> open_loop_gain(const LinearLoop& loop, double hz);
std::complex<double> closed_loop_gain(const LinearLoop& loop, double hz);

struct Response {
    double bandwidth_hz;  // |H| falls to N / sqrt 2
    double peaking_db;    // largest |H| / N
};
Response closed_loop_response(const LinearLoop& loop);

// Lock point of a band at N times the reference
struct LockPoint {
    int band;
    double vctrl;
    double kvco;
    double icp;  // mean of up and down at vctrl
};
bool band_holds(const Parameters& parameters, int band, double hz);
LockPoint lock_point(const Parameters& parameters, int band, int n);
LinearLoop linear_loop(const Parameters& parameters, int band, int n);
std::vector<int> bands_holding(const Parameters& parameters, double hz);

// Band holding N times the reference whose lock point lies nearest the middle of the window
int central_band(const Parameters& parameters, int n);

// Phase step with the logic bypassed, PFD enabled and hold off: the phase error at each
// reference edge, the first being first_error
struct StepStart {
    int band = 0;
    int n = 16;
    double vctrl = 0.9;
    double vc1 = 0.9;
    double first_error = 1e-9;
};
std::vector<double> phase_step(const Parameters& parameters, const StepStart& start, int cycles);

// A loop in lock at 800 MHz (N=16) with its feedback moved by step from the static lock point
// that pump mismatch sets. Returns the raw phase error at ten reference edges.
std::vector<double> step_in_lock(const Parameters& parameters, int band, double step);

// Lock from reset with the logic and its band search
struct LockTime {
    bool locked = false;
    double time = 0;          // reset release to the lock flag
    bool settled = false;     // no slip for 6 us after the flag, and the last 1 us within 10 ps of its mean
    double final_error = 0;   // mean phase error over that last microsecond
    double spread = 0;        // largest departure from that mean
    double settle_time = 0;   // reset release to the last phase error more than 5 ps from that mean
};
LockTime lock_time(const Parameters& parameters, int n, std::uint64_t seed, double limit = 60e-6);

// Reference cycles that the logic counts at each code of a sweep (rtl/monitor_fsm.sv)
constexpr int monitor_cycles = 128;

// One point of a monitor sweep as the registers present it
struct MonitorPoint {
    int index = 0;
    int code = 0;
    int ones = 0;  // of monitor_cycles
    int cal = 0;   // mon_clk edges in 1024 cycles
};

// Read the point that the logic presents and release it. False when none is ready.
bool take_point(Loop& loop, MonitorPoint& point);

// A sweep from reset: lock at N=16, start the monitor, and take every point it presents
// until it is idle again, with the latch fed the set's displacements about mean in turn
struct MonitorSweep {
    bool locked = false;    // lock declared within 60 us of reset
    bool finished = false;  // monitor idle again within 1 ms of the start
    int status = 0;         // STATUS at the end
    double time = 0;        // start to idle
    std::vector<MonitorPoint> points;
};
MonitorSweep monitor_sweep(const Parameters& parameters, double mean, const std::vector<double>& displacements,
                           std::uint64_t seed);

}  // namespace weylock::model
