// Event-driven loop

#include "logic.hpp"
#include "loop_model.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace weylock::model {

namespace {

enum Kind {
    reference_edge,   // value 1 rising, 0 falling
    fdiv_edge,        // value 1 rising, 0 falling, with the fdiv generation
    override_edge,    // ideal edge of the free-running fdiv, with the fdiv generation
    pfd_reset,
    latch_clock,      // value: synthetic displacement, or NaN to read fdiv itself
    mon_q_settled,    // value 1 or 0
    override_start,   // value: multiple of the reference frequency
    override_end,
    pin_frequency,    // value: relative error
    unpin_frequency,
    ring_stop,
};

constexpr double first_reference = 10e-9;

// Free-running fdiv edges are drawn this far ahead of their ideal time, so that a displacement
// within the bound never falls in the past
constexpr double override_lead = 1e-9;
constexpr double infinity = std::numeric_limits<double>::infinity();

// Gauss-Legendre points and weights on [0, 1]
constexpr double gauss_point[5] = {0.04691007703066800, 0.23076534494715845, 0.5, 0.76923465505284155, 0.95308992296933200};
constexpr double gauss_weight[5] = {0.11846344252809454, 0.23931433524968324, 0.28444444444444444, 0.23931433524968324,
                                    0.11846344252809454};

}  // namespace

Loop::Loop(const Parameters& parameters, std::uint64_t seed) : Loop(parameters, Controls{}, seed) {
    bypass_ = false;
    logic_ = Logic::make();
    inputs_ = LogicInputs{};
    eval_logic();
}

Loop::Loop(const Parameters& parameters, const Controls& fixed, std::uint64_t seed)
    : parameters_(parameters), random_(seed) {
    parameters_.check();
    for (const auto& band : parameters_.bands)
        curves_.emplace_back(band.vctrl, band.frequency);
    bypass_ = true;
    controls_ = fixed;
    reference_period_ = 1 / parameters_.reference_hz;
    vctrl_ = vc1_ = 0;
    schedule(first_reference, reference_edge, 1);
    update_ring();
}

Loop::~Loop() = default;

// Events

void Loop::schedule(double time, int kind, double value, long generation) {
    queue_.push(Event{time, order_++, kind, value, generation});
}

void Loop::run(double seconds) { advance(now_ + seconds); }

void Loop::run_until(double time) { advance(time); }

void Loop::advance(double until) {
    while (true) {
        double next = queue_.empty() ? infinity : queue_.top().time;
        double target = std::min(next, until);
        if (target > now_) {
            step_analog(target);
            if (now_ < target)
                continue;
        }
        if (next > until)
            break;
        Event event = queue_.top();
        queue_.pop();
        handle(event);
    }
    now_ = std::max(now_, until);
}

void Loop::handle(const Event& event) {
    switch (event.kind) {
    case reference_edge: {
        bool rising = event.value > 0.5;
        ++reference_count_;
        double next = first_reference + 0.5 * reference_count_ * reference_period_;
        schedule(next, reference_edge, rising ? 0 : 1);
        if (rising) {
            reference_edges_.push_back(event.time);
            pfd_edge(true);

            // Start a latch decision through the variable chain
            if (controls_.mon_en) {
                double displacement = std::numeric_limits<double>::quiet_NaN();
                if (!edge_set_.empty())
                    displacement = edge_mean_ + edge_set_[edge_next_++ % edge_set_.size()];
                else if (synthetic_edges_)
                    displacement = std::normal_distribution<double>(edge_mean_, edge_sigma_)(random_);
                schedule(event.time + parameters_.chain_delay[controls_.mon_code & 127], latch_clock, displacement);
            }
        }
        inputs_.ref_clk = rising;
        eval_logic();
        break;
    }
    case fdiv_edge:
        if (event.generation == fdiv_generation_)
            set_fdiv(event.value > 0.5);
        break;
    case override_edge: {
        if (event.generation != fdiv_generation_)
            break;
        bool rising = event.value > 0.5;
        emit_fdiv(event.time + override_lead, rising);
        schedule(event.time + 0.5 / (override_multiple_ * parameters_.reference_hz), override_edge, rising ? 0 : 1,
                 fdiv_generation_);
        break;
    }
    case pfd_reset:
        up_ = down_ = resetting_ = false;
        break;
    case latch_clock: {
        bool decision;
        if (std::isnan(event.value))
            decision = fdiv_level_at(event.time - parameters_.fixed_delay);
        else
            decision = event.value + parameters_.fixed_delay < parameters_.chain_delay[controls_.mon_code & 127];
        schedule(event.time + parameters_.latch_delay, mon_q_settled, decision ? 1 : 0);
        break;
    }
    case mon_q_settled:
        inputs_.mon_q = event.value > 0.5;
        break;
    case override_start:
        overridden_ = true;
        ++fdiv_generation_;
        override_multiple_ = event.value;
        if (override_multiple_ > 0)
            schedule(event.time - override_lead, override_edge, 1, fdiv_generation_);
        break;
    case override_end:
        overridden_ = false;
        ++fdiv_generation_;
        break;
    case pin_frequency:
        pinned_ = true;
        pinned_relative_ = event.value;
        break;
    case unpin_frequency:
        pinned_ = false;
        break;
    case ring_stop:
        ring_dead_ = true;
        update_ring();
        break;
    }
}

// fdiv

void Loop::emit_fdiv(double ideal, bool rising) {
    double displacement = 0;
    if (displacement_bound_ > 0)
        displacement = std::uniform_real_distribution<double>(-displacement_bound_, displacement_bound_)(random_);
    schedule(std::max(now_, ideal + displacement), fdiv_edge, rising ? 1 : 0, fdiv_generation_);
}

void Loop::set_fdiv(bool rising) {
    if (rising == fdiv_)
        return;
    fdiv_ = rising;
    fdiv_history_.push_back({now_, rising});
    if (fdiv_history_.size() > 64)
        fdiv_history_.erase(fdiv_history_.begin(), fdiv_history_.begin() + 32);
    if (rising) {
        feedback_edges_.push_back(now_);
        pfd_edge(false);
    }
    inputs_.fdiv = rising;
    eval_logic();
}

bool Loop::fdiv_level_at(double time) const {
    for (auto edge = fdiv_history_.rbegin(); edge != fdiv_history_.rend(); ++edge)
        if (edge->first <= time)
            return edge->second;
    return false;
}

// Three-state PFD. Both outputs stay on for the reset pulse after the later edge, and an
// edge that arrives during the reset pulse is lost.
void Loop::pfd_edge(bool reference) {
    if (!controls_.pfd_en || resetting_)
        return;
    (reference ? up_ : down_) = true;
    if (up_ && down_) {
        resetting_ = true;
        schedule(now_ + parameters_.reset_pulse, pfd_reset);
    }
}

// Logic

void Loop::eval_logic() {
    if (bypass_ || !logic_)
        return;
    logic_->eval(inputs_, now_);
    apply(logic_->outputs());
}

void Loop::apply(const Controls& next) {
    if (next.hold != controls_.hold || next.sel != controls_.sel)
        holding_ = false;
    if (!next.pfd_en) {
        up_ = down_ = resetting_ = false;
    }
    bool ring_changed = next.mon_en != controls_.mon_en || next.mon_cal != controls_.mon_cal;
    controls_ = next;
    if (ring_changed)
        update_ring();
}

void Loop::trace(const std::string& path) {
    if (bypass_ || !logic_)
        throw ModelError("a loop with the logic bypassed has nothing to trace");
    logic_->open_trace(path, now_);
}

void Loop::end_trace() {
    if (logic_)
        logic_->close_trace();
}

void Loop::update_ring() { ring_running_ = controls_.mon_en && controls_.mon_cal && !ring_dead_; }

void Loop::reset(int cycles) {
    if (bypass_)
        throw ModelError("a loop with the logic bypassed has no reset");
    inputs_.rst_n = false;
    eval_logic();
    run(cycles * reference_period_);
    inputs_.rst_n = true;
    eval_logic();
    reset_release_ = now_;
}

void Loop::write_register(int address, int data) {
    if (bypass_)
        throw ModelError("a loop with the logic bypassed has no registers");
    inputs_.reg_we = true;
    inputs_.reg_addr = address;
    inputs_.reg_wdata = data;
    eval_logic();
    run_until(next_rising_time());
    inputs_.reg_we = false;
    eval_logic();
}

int Loop::read_register(int address) {
    if (bypass_)
        throw ModelError("a loop with the logic bypassed has no registers");
    inputs_.reg_addr = address;
    eval_logic();
    run_until(next_rising_time());
    return controls_.reg_rdata;
}

// Time of the next rising reference edge, computed as the queue computes it
double Loop::next_rising_time() const {
    long index = reference_count_ + reference_count_ % 2;
    return first_reference + 0.5 * index * reference_period_;
}

// Analog part

double Loop::frequency_at(double vctrl) const {
    if (!controls_.vco_en)
        return 0;
    if (pinned_)
        return (1 + pinned_relative_) * 2 * controls_.m * parameters_.reference_hz;
    return curves_[controls_.band & 7].value(vctrl);
}

double Loop::vco_hz() const { return frequency_at(vctrl_); }

double Loop::hold_target() const { return parameters_.presets[std::clamp(controls_.sel, 0, 2)]; }

double Loop::pump_current() const {
    double current = 0;
    if (up_)
        current += pump_up(parameters_, vctrl_);
    if (down_)
        current -= pump_down(parameters_, vctrl_);
    if (controls_.hold && !holding_) {
        double toward = hold_target() - vctrl_;
        if (std::fabs(toward) < 1e-9)
            toward = hold_target() - vc1_;
        current += toward > 0 ? parameters_.hold_current : -parameters_.hold_current;
    }
    return current;
}

// Exact filter step for a constant current: the total charge grows linearly, and the
// voltage across R1 relaxes with R1 C1 C2 / (C1 + C2)
void Loop::evolve(double dt, double& vctrl, double& vc1) const {
    const double c1 = parameters_.c1, c2 = parameters_.c2, total = c1 + c2;
    if (controls_.hold && holding_) {
        double target = hold_target();
        vctrl = target;
        vc1 = target + (vc1 - target) * std::exp(-dt / (parameters_.r1 * c1));
        return;
    }
    double current = pump_current();
    double charge = c1 * vc1 + c2 * vctrl + current * dt;
    double tau = parameters_.r1 * c1 * c2 / total;
    double settled = current * parameters_.r1 * c1 / total;
    double across = settled + (vctrl - vc1 - settled) * std::exp(-dt / tau);
    vctrl = (charge + c1 * across) / total;
    vc1 = (charge - c2 * across) / total;
}

// VCO cycles over the next dt
double Loop::phase_gain(double dt) const {
    if (!controls_.vco_en || dt <= 0)
        return 0;
    if (pinned_ || (controls_.hold && holding_))
        return frequency_at(controls_.hold && holding_ ? hold_target() : vctrl_) * dt;
    double tau = parameters_.r1 * parameters_.c1 * parameters_.c2 / (parameters_.c1 + parameters_.c2);
    int pieces = std::max(1, int(std::ceil(dt / (0.5 * tau))));
    double piece = dt / pieces, cycles = 0;
    for (int k = 0; k < pieces; ++k)
        for (int i = 0; i < 5; ++i) {
            double vctrl = vctrl_, vc1 = vc1_;
            evolve((k + gauss_point[i]) * piece, vctrl, vc1);
            cycles += gauss_weight[i] * piece * frequency_at(vctrl);
        }
    return cycles;
}

void Loop::step_analog(double until) {
    double dt = until - now_;
    enum { none, ring, hold, vco } cause = none;

    // Next mon_clk edge
    if (ring_running_) {
        double ring_dt = (8 - ring_phase_) * parameters_.ring_period[controls_.mon_code & 127];
        if (ring_dt < dt) {
            dt = std::max(ring_dt, 0.0);
            cause = ring;
        }
    }

    // Hold driver reaching its preset, or already there with current to spare
    if (controls_.hold && !holding_ && std::fabs(vctrl_ - hold_target()) < 1e-9 &&
        std::fabs(hold_target() - vc1_) / parameters_.r1 <= parameters_.hold_current) {
        holding_ = true;
        vctrl_ = hold_target();
    }
    if (controls_.hold && !holding_ && std::fabs(vctrl_ - hold_target()) >= 1e-9) {
        double target = hold_target();
        double start_side = vctrl_ - target;
        double crossing = -1;
        const int probes = 8;
        for (int i = 1; i <= probes && crossing < 0; ++i) {
            double vctrl = vctrl_, vc1 = vc1_;
            evolve(dt * i / probes, vctrl, vc1);
            if ((vctrl - target) * start_side <= 0) {
                double low = dt * (i - 1) / probes, high = dt * i / probes;
                for (int step = 0; step < 60; ++step) {
                    double middle = 0.5 * (low + high);
                    double v = vctrl_, c = vc1_;
                    evolve(middle, v, c);
                    ((v - target) * start_side <= 0 ? high : low) = middle;
                }
                crossing = high;
            }
        }
        if (crossing >= 0) {
            dt = crossing;
            cause = hold;
        }
    }

    // VCO reaching the next divider edge
    if (controls_.vco_en) {
        double needed = next_crossing_ - phase_;
        if (phase_gain(dt) >= needed) {
            double low = 0, high = dt;
            double guess = needed / std::max(frequency_at(vctrl_), 1.0);
            double time = std::clamp(guess, low, high);
            for (int step = 0; step < 80 && high - low > 1e-17; ++step) {
                double error = phase_gain(time) - needed;
                (error >= 0 ? high : low) = time;
                double rate = frequency_at(vctrl_);
                double next = time - error / std::max(rate, 1.0);
                time = (next > low && next < high) ? next : 0.5 * (low + high);
            }
            dt = high;
            cause = vco;
        }
    }

    // Move the state
    double gained = phase_gain(dt);
    double ring_gained = ring_running_ ? dt / parameters_.ring_period[controls_.mon_code & 127] : 0;
    evolve(dt, vctrl_, vc1_);
    phase_ += gained;
    ring_phase_ += ring_gained;
    now_ += dt;

    switch (cause) {
    case none:
        break;
    case ring:
        ring_phase_ = 0;
        inputs_.mon_clk = !inputs_.mon_clk;
        eval_logic();
        break;
    case hold:
        vctrl_ = hold_target();
        if (std::fabs(vctrl_ - vc1_) / parameters_.r1 <= parameters_.hold_current)
            holding_ = true;
        break;
    case vco:
        phase_ = next_crossing_;
        if (!overridden_)
            emit_fdiv(now_ + parameters_.divider_delay, next_rises_);
        next_crossing_ += std::max(controls_.m, 1);
        next_rises_ = !next_rises_;
        break;
    }
}

// Stimuli

void Loop::override_fdiv(double at, double multiple) {
    if (!(multiple >= 0))
        throw ModelError("an fdiv override needs a multiple of zero or more");
    if (at < now_ + override_lead)
        throw ModelError("an fdiv override must start 1 ns or more after the present time");
    schedule(at, override_start, multiple);
}

void Loop::release_fdiv(double at) { schedule(std::max(at, now_), override_end); }

void Loop::displace_fdiv(double bound) {
    if (!(bound >= 0 && bound < std::min(parameters_.divider_delay, override_lead)))
        throw ModelError("the fdiv displacement bound must be under the divider delay and 1 ns");
    displacement_bound_ = bound;
}

void Loop::frequency_error(double at, double relative) {
    if (!(relative > -1 && relative < 1))
        throw ModelError("the relative frequency error must lie between -1 and 1");
    schedule(std::max(at, now_), pin_frequency, relative);
}

void Loop::release_frequency(double at) { schedule(std::max(at, now_), unpin_frequency); }

void Loop::monitor_edges(double mean, double sigma) {
    if (!(sigma >= 0) || !std::isfinite(mean))
        throw ModelError("the monitor edges need a finite mean and a sigma of zero or more");
    synthetic_edges_ = true;
    edge_mean_ = mean;
    edge_sigma_ = sigma;
    edge_set_.clear();
}

void Loop::monitor_set(double mean, const std::vector<double>& displacements) {
    if (displacements.empty() || !std::isfinite(mean))
        throw ModelError("the monitor's edge set needs a finite mean and one or more displacements");
    for (double displacement : displacements)
        if (!std::isfinite(displacement))
            throw ModelError("a displacement of the monitor's edge set is not a finite number");
    synthetic_edges_ = false;
    edge_mean_ = mean;
    edge_set_ = displacements;
    edge_next_ = 0;
}

void Loop::stop_ring(double at) {
    if (at <= 0) {
        ring_dead_ = true;
        update_ring();
        return;
    }
    schedule(std::max(at, now_), ring_stop);
}

// Start of a bypassed loop

void Loop::start(double vctrl, double vc1, double first_error) {
    if (!reference_edges_.empty() || !feedback_edges_.empty())
        throw ModelError("start() must come before the loop runs");
    vctrl_ = vctrl;
    vc1_ = vc1;
    holding_ = false;
    double reference = first_reference;
    while (reference <= now_)
        reference += reference_period_;
    double crossing = reference + first_error - parameters_.divider_delay;
    if (crossing <= now_)
        throw ModelError("the first feedback edge must come after the divider delay from the start");

    // Wind the VCO back so that it reaches a divider edge at the crossing. Nothing is pumped
    // before the reference edge, and up stays on from there until the feedback edge.
    double saved_vctrl = vctrl_, saved_vc1 = vc1_;
    bool up = up_, down = down_;
    up_ = down_ = false;
    double quiet = std::min(crossing, reference) - now_;
    double cycles = phase_gain(quiet);
    if (crossing > reference) {
        evolve(quiet, vctrl_, vc1_);
        up_ = controls_.pfd_en;
        cycles += phase_gain(crossing - reference);
    }
    vctrl_ = saved_vctrl;
    vc1_ = saved_vc1;
    up_ = up;
    down_ = down;
    if (!(cycles > 0))
        throw ModelError("the VCO does not run at the start state");
    next_crossing_ = 0;
    next_rises_ = true;
    phase_ = -cycles;
}

// Phase error record

std::vector<PhaseError> Loop::phase_errors() const { return phase_errors(-infinity, infinity); }

std::vector<PhaseError> Loop::phase_errors(double from, double to) const {
    std::vector<PhaseError> found;
    for (double reference : reference_edges_) {
        if (reference < from || reference > to)
            continue;
        auto upper = std::lower_bound(feedback_edges_.begin(), feedback_edges_.end(), reference);
        double best = infinity;
        if (upper != feedback_edges_.end())
            best = *upper - reference;
        if (upper != feedback_edges_.begin() && std::fabs(*(upper - 1) - reference) < std::fabs(best))
            best = *(upper - 1) - reference;
        if (std::fabs(best) < 0.5 * reference_period_)
            found.push_back({reference, best});
    }
    return found;
}

}  // namespace weylock::model
