// Phase noise and jitter of the loop
#pragma once

#include "loop_model.hpp"

#include <string>
#include <vector>

namespace weylock::model {

// Densities are one-sided, per hertz. Phase is a fraction of the cycle in [0, 1).

// Impulse sensitivity of one ring node: the timing shift of the edges per charge injected
// into the node, positive when the edges come later (s/C)
struct Isf {
    std::vector<double> phase;  // rising
    std::vector<double> seconds_per_coulomb;
};

// Equal kicks of charge at the given phases, each with the timing shift that it caused
Isf isf_from_kicks(const std::vector<double>& phase, const std::vector<double>& shift, double charge);

// Timing shift of each kick, from the rising output edges of a reference run and of a run
// kicked at the given times: the settled offset 1.5 to 3.5 periods after each kick less the
// one before it. Kicks must lie 3.5 periods or more apart.
std::vector<double> kick_shifts(const std::vector<double>& reference, const std::vector<double>& kicked,
                                const std::vector<double>& kicks, double period);

// Phase of each time within the cycle that the rising edges of origin mark
std::vector<double> cycle_phases(const std::vector<double>& origin, const std::vector<double>& times);

// Linear between points, wrapping around the cycle
double isf_at(const Isf& isf, double phase);
double isf_mean(const Isf& isf);
double isf_peak(const Isf& isf);  // largest magnitude

// Noise current that one group of devices injects into one node, at bias points across the
// cycle (A^2/Hz)
struct CyclostationaryNoise {
    std::vector<double> phase;               // rising
    std::vector<double> white;               // at each phase, from well above the flicker corner
    std::vector<std::vector<double>> total;  // [phase][offset], white and flicker together
};

// A ring node with its impulse sensitivity and the noise of each independent device group
// that drives it (its n and p stacks)
struct RingNode {
    Isf isf;
    std::vector<CyclostationaryNoise> stacks;
};

// Timing density of the free-running ring, every stack's noise independent of the others'
// (s^2/Hz at each offset):
//   white(f)   = sum over stacks of <h^2 S_w> / (2 pi f)^2
//   flicker(f) = sum over stacks of <h sqrt(S(f) - S_w)>^2 / (2 pi f)^2
// where <> is the mean over the cycle, h the node's ISF and S the stack's density at each
// phase. Each stack's flicker is weighted on its own and added in power, because the n and p
// stacks conduct in opposite halves of the cycle, where the ISF has opposite signs.
struct RingTiming {
    std::vector<double> white;
    std::vector<double> flicker;
};
RingTiming ring_timing(const std::vector<RingNode>& nodes, const std::vector<double>& offsets);

// L(f) in dBc/Hz from a phase density in rad^2/Hz
double phase_noise_dbc(double phase_density);

// Integral over [from, to] of a density sampled at rising frequencies, exact for a power law
// between neighbouring samples
double integrate(const std::vector<double>& hz, const std::vector<double>& density, double from, double to);

// Density at each of `at`, from samples at rising frequencies, log-log between samples
std::vector<double> resample(const std::vector<double>& hz, const std::vector<double>& density,
                             const std::vector<double>& at);

// Rms timing jitter (s) of an output phase density (rad^2/Hz) over [from, to]
double rms_jitter(const std::vector<double>& hz, const std::vector<double>& phase_density, double carrier_hz,
                  double from, double to);

// Loop transfers to the output phase: noise of the VCO is high-passed, |1 - H/N|^2, and
// phase noise at the reference is low-passed with gain N, |H|^2
double vco_transfer(const LinearLoop& loop, double hz);
double reference_transfer(const LinearLoop& loop, double hz);

// Voltage density at vctrl from R1's thermal noise (V^2/Hz)
double filter_resistor_density(const LinearLoop& loop, double hz, double kelvin);

// Current noise that flows only during a fraction `duty` of each reference cycle. White
// noise keeps the duty cycle, and flicker, which is slow against a cycle, its square.
double pulsed_density(double total, double white, double duty);

// Density of ga va + gb vb for two correlated noise voltages, from the densities of va, vb and
// va - vb. A difference density that no correlation allows is refused.
double two_line_density(double gain_a, double density_a, double gain_b, double density_b, double density_difference);

// Timing noise of an edge sampled once a reference cycle, from the noise voltage density of
// the switching node at its trip point over a sweep that reaches well past the reference
// rate. Noise above half the reference rate folds down as white. (s^2/Hz at each offset)
std::vector<double> edge_timing_density(const std::vector<double>& sweep_hz, const std::vector<double>& voltage_density,
                                        double slew, double reference_hz, const std::vector<double>& offsets);

// One switching stage of the monitor held at its switching point: the noise voltage at its
// output from its own devices and from the rest of the circuit, each integrated over the band
// (V^2), and the magnitude of the output's slope at its crossing (V/s). The latch gives its
// input-referred noise and the slope of the data difference at its decision.
struct StageNoise {
    std::string name;
    int path;  // stages of one path hang on the same bias lines
    double own;
    double shared;
    double slope;
};

// Timing noise of the monitor's sampled edge pair (s rms)
struct SelfNoise {
    double own;     // every stage's own noise over its slope, added in power
    double shared;  // the rest over the slope, added in amplitude along each path and in power across paths
    double lines;   // the bias lines through the paths' delay gains, as given
    double total;   // the three in power
};
SelfNoise self_noise(const std::vector<StageNoise>& stages, double lines);

// Relative error of a sigma reading when the monitor's own timing noise adds to it in power
double sigma_bias(double sigma, double self_noise);

}  // namespace weylock::model
