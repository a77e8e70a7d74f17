// Phase noise and jitter of the loop

#include "noise.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <map>
#include <numeric>

namespace weylock::model {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double boltzmann = 1.380649e-23;

// Points of the cycle at which the products of ISF and noise are averaged
constexpr int cycle_points = 720;

void require(bool condition, const std::string& reason) {
    if (!condition)
        throw ModelError("noise: " + reason);
}

bool finite(const std::vector<double>& values) {
    return std::all_of(values.begin(), values.end(), [](double value) { return std::isfinite(value); });
}

bool non_negative(const std::vector<double>& values) {
    return std::all_of(values.begin(), values.end(), [](double value) { return std::isfinite(value) && value >= 0; });
}

bool strictly_rising(const std::vector<double>& values) {
    for (std::size_t i = 1; i < values.size(); ++i)
        if (!(values[i] > values[i - 1]))
            return false;
    return true;
}

void check_phases(const std::vector<double>& phase, const std::string& what) {
    require(!phase.empty(), what + " has no points");
    require(finite(phase) && strictly_rising(phase), what + " phases must be finite and rising");
    require(phase.front() >= 0 && phase.back() < 1, what + " phases must lie in [0, 1)");
}

void check_frequencies(const std::vector<double>& hz, const std::string& what) {
    require(hz.size() >= 2, what + " needs two or more frequencies");
    require(finite(hz) && strictly_rising(hz) && hz.front() > 0, what + " frequencies must be positive and rising");
}

// Periodic and linear between points, so one point gives a constant
double periodic(const std::vector<double>& phase, const std::vector<double>& values, double at) {
    std::size_t n = phase.size();
    if (n == 1)
        return values.front();
    at -= std::floor(at);
    auto upper = std::upper_bound(phase.begin(), phase.end(), at);
    std::size_t next = upper == phase.end() ? 0 : std::size_t(upper - phase.begin());
    std::size_t last = next == 0 ? n - 1 : next - 1;
    double from = phase[last], to = phase[next];
    if (to <= from)
        to += 1;
    double x = at < from ? at + 1 : at;
    double share = (x - from) / (to - from);
    return values[last] + share * (values[next] - values[last]);
}

double power_law_segment(double a, double density_a, double b, double density_b) {
    if (density_a <= 0 || density_b <= 0)
        return 0.5 * (density_a + density_b) * (b - a);
    double ratio = b / a;
    double exponent = std::log(density_b / density_a) / std::log(ratio);
    if (std::fabs(exponent + 1) < 1e-9)
        return density_a * a * std::log(ratio);
    return density_a * a / (exponent + 1) * (std::pow(ratio, exponent + 1) - 1);
}

double log_log(double a, double density_a, double b, double density_b, double at) {
    if (density_a <= 0 || density_b <= 0)
        return density_a + (at - a) / (b - a) * (density_b - density_a);
    double exponent = std::log(density_b / density_a) / std::log(b / a);
    return density_a * std::pow(at / a, exponent);
}

// Interval of a sweep that holds `at`, which must lie inside the sweep
std::size_t segment(const std::vector<double>& hz, double at) {
    auto upper = std::upper_bound(hz.begin(), hz.end(), at);
    std::size_t i = upper == hz.begin() ? 0 : std::size_t(upper - hz.begin()) - 1;
    return std::min(i, hz.size() - 2);
}

double density_at(const std::vector<double>& hz, const std::vector<double>& density, double at) {
    std::size_t i = segment(hz, at);
    return log_log(hz[i], density[i], hz[i + 1], density[i + 1], at);
}

bool inside(const std::vector<double>& hz, double at) {
    const double slack = 1e-9;
    return at >= hz.front() * (1 - slack) && at <= hz.back() * (1 + slack);
}

void check_noise(const CyclostationaryNoise& noise, std::size_t offsets) {
    check_phases(noise.phase, "the node noise");
    require(noise.white.size() == noise.phase.size() && noise.total.size() == noise.phase.size(),
            "the node noise needs a white value and a spectrum at every phase");
    require(non_negative(noise.white), "white noise densities must be finite and not negative");
    for (const auto& spectrum : noise.total)
        require(spectrum.size() == offsets && non_negative(spectrum),
                "each noise spectrum needs one finite density at every offset");
}

// Mean offset of the kicked edges from the reference edges that fall inside [from, to]
double mean_offset(const std::vector<double>& reference, const std::vector<double>& kicked, double from, double to) {
    double sum = 0;
    int count = 0;
    for (std::size_t i = 0; i < reference.size(); ++i)
        if (reference[i] >= from && reference[i] <= to) {
            sum += kicked[i] - reference[i];
            ++count;
        }
    require(count > 0, "no output edge settles between two kicks");
    return sum / count;
}

void check_edges(const std::vector<double>& edges, const std::string& what) {
    require(edges.size() >= 2, what + " needs two or more edges");
    require(finite(edges) && strictly_rising(edges), what + " edges must be finite and rising");
}

}  // namespace

std::vector<double> kick_shifts(const std::vector<double>& reference, const std::vector<double>& kicked,
                                const std::vector<double>& kicks, double period) {
    check_edges(reference, "the reference run");
    check_edges(kicked, "the kicked run");
    check_edges(kicks, "the kick schedule");
    require(std::isfinite(period) && period > 0, "the ring period must be positive");
    require(kicked.size() == reference.size(), "the kicked and reference runs differ in their number of edges");
    for (std::size_t i = 0; i < kicked.size(); ++i)
        require(std::fabs(kicked[i] - reference[i]) < 0.25 * period, "a kick moved an edge by over a quarter cycle");
    for (std::size_t k = 1; k < kicks.size(); ++k)
        require(kicks[k] - kicks[k - 1] >= 3.5 * period, "kicks lie too close to settle between them");

    // Take the settled offset after each kick less the one before it
    std::vector<double> shifts;
    double before = mean_offset(reference, kicked, kicks.front() - 2.5 * period, kicks.front() - 0.2 * period);
    for (double kick : kicks) {
        double after = mean_offset(reference, kicked, kick + 1.5 * period, kick + 3.5 * period);
        shifts.push_back(after - before);
        before = after;
    }
    return shifts;
}

std::vector<double> cycle_phases(const std::vector<double>& origin, const std::vector<double>& times) {
    check_edges(origin, "the phase origin");
    require(finite(times), "phase times must be finite");
    std::vector<double> phases;
    for (double time : times) {
        auto upper = std::upper_bound(origin.begin(), origin.end(), time);
        require(upper != origin.begin() && upper != origin.end(), "a time lies outside the cycles of the phase origin");
        double last = *(upper - 1), next = *upper;
        phases.push_back((time - last) / (next - last));
    }
    return phases;
}

Isf isf_from_kicks(const std::vector<double>& phase, const std::vector<double>& shift, double charge) {
    require(phase.size() == shift.size(), "kick phases and shifts differ in number");
    require(phase.size() >= 2, "an ISF needs two or more kicks");
    require(finite(phase) && finite(shift), "kick phases and shifts must be finite");
    require(std::isfinite(charge) && charge > 0, "the kick charge must be positive");

    std::vector<std::size_t> order(phase.size());
    std::iota(order.begin(), order.end(), 0);
    std::sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) { return phase[a] < phase[b]; });
    Isf isf;
    for (std::size_t i : order) {
        isf.phase.push_back(phase[i]);
        isf.seconds_per_coulomb.push_back(shift[i] / charge);
    }
    check_phases(isf.phase, "the kicks");
    return isf;
}

double isf_at(const Isf& isf, double phase) {
    check_phases(isf.phase, "the ISF");
    require(isf.seconds_per_coulomb.size() == isf.phase.size() && finite(isf.seconds_per_coulomb),
            "the ISF needs one finite value at every phase");
    require(std::isfinite(phase), "the ISF phase must be finite");
    return periodic(isf.phase, isf.seconds_per_coulomb, phase);
}

double isf_mean(const Isf& isf) {
    double sum = 0;
    for (int m = 0; m < cycle_points; ++m)
        sum += isf_at(isf, (m + 0.5) / cycle_points);
    return sum / cycle_points;
}

double isf_peak(const Isf& isf) {
    isf_at(isf, 0);
    double peak = 0;
    for (double value : isf.seconds_per_coulomb)
        peak = std::max(peak, std::fabs(value));
    return peak;
}

RingTiming ring_timing(const std::vector<RingNode>& nodes, const std::vector<double>& offsets) {
    require(!nodes.empty(), "the ring has no nodes");
    check_frequencies(offsets, "the offsets");
    RingTiming timing{std::vector<double>(offsets.size(), 0), std::vector<double>(offsets.size(), 0)};

    for (const auto& node : nodes) {
        require(!node.stacks.empty(), "a ring node has no noise sources");
        std::vector<double> isf(cycle_points);
        for (int m = 0; m < cycle_points; ++m)
            isf[m] = isf_at(node.isf, (m + 0.5) / cycle_points);

        for (const auto& noise : node.stacks) {
            check_noise(noise, offsets.size());

            // Take amplitudes at the bias points, to be interpolated over the cycle
            std::vector<double> white_amplitude;
            for (double density : noise.white)
                white_amplitude.push_back(std::sqrt(density));
            std::vector<std::vector<double>> flicker_amplitude(offsets.size());
            for (std::size_t j = 0; j < offsets.size(); ++j)
                for (std::size_t p = 0; p < noise.phase.size(); ++p)
                    flicker_amplitude[j].push_back(std::sqrt(std::max(0.0, noise.total[p][j] - noise.white[p])));

            // Fold white noise down through every harmonic of the ISF, <(h a_w)^2>
            double white_weight = 0;
            for (int m = 0; m < cycle_points; ++m) {
                double amplitude = periodic(noise.phase, white_amplitude, (m + 0.5) / cycle_points);
                white_weight += isf[m] * isf[m] * amplitude * amplitude / cycle_points;
            }

            // Keep only the cycle mean for flicker, <h a_f>^2
            for (std::size_t j = 0; j < offsets.size(); ++j) {
                double mean = 0;
                for (int m = 0; m < cycle_points; ++m)
                    mean += isf[m] * periodic(noise.phase, flicker_amplitude[j], (m + 0.5) / cycle_points) / cycle_points;
                double omega = 2 * pi * offsets[j];
                timing.white[j] += white_weight / (omega * omega);
                timing.flicker[j] += mean * mean / (omega * omega);
            }
        }
    }
    return timing;
}

double phase_noise_dbc(double phase_density) {
    require(std::isfinite(phase_density) && phase_density > 0, "phase noise needs a positive density");
    return 10 * std::log10(phase_density / 2);
}

double integrate(const std::vector<double>& hz, const std::vector<double>& density, double from, double to) {
    check_frequencies(hz, "the integrand");
    require(density.size() == hz.size(), "the integrand needs one density at every frequency");
    require(non_negative(density), "densities must be finite and not negative");
    require(std::isfinite(from) && std::isfinite(to) && from < to, "the integration band must be finite and rising");
    require(inside(hz, from) && inside(hz, to), "the integration band lies outside the sweep");
    from = std::max(from, hz.front());
    to = std::min(to, hz.back());

    double sum = 0;
    for (std::size_t i = 0; i + 1 < hz.size(); ++i) {
        double a = std::max(from, hz[i]), b = std::min(to, hz[i + 1]);
        if (b <= a)
            continue;
        double density_a = log_log(hz[i], density[i], hz[i + 1], density[i + 1], a);
        double density_b = log_log(hz[i], density[i], hz[i + 1], density[i + 1], b);
        sum += power_law_segment(a, density_a, b, density_b);
    }
    return sum;
}

std::vector<double> resample(const std::vector<double>& hz, const std::vector<double>& density,
                             const std::vector<double>& at) {
    check_frequencies(hz, "the sweep");
    require(density.size() == hz.size() && non_negative(density), "the sweep needs one finite density at every frequency");
    require(!at.empty() && finite(at), "resampling needs finite frequencies");
    std::vector<double> found;
    for (double point : at) {
        require(inside(hz, point), "a frequency lies outside the sweep");
        found.push_back(density_at(hz, density, std::clamp(point, hz.front(), hz.back())));
    }
    return found;
}

double rms_jitter(const std::vector<double>& hz, const std::vector<double>& phase_density, double carrier_hz,
                  double from, double to) {
    require(std::isfinite(carrier_hz) && carrier_hz > 0, "the carrier must be positive");
    return std::sqrt(integrate(hz, phase_density, from, to)) / (2 * pi * carrier_hz);
}

double vco_transfer(const LinearLoop& loop, double hz) {
    require(std::isfinite(hz) && hz > 0, "a loop transfer needs a positive frequency");
    return std::norm(1.0 / (1.0 + open_loop_gain(loop, hz)));
}

double reference_transfer(const LinearLoop& loop, double hz) {
    require(std::isfinite(hz) && hz > 0, "a loop transfer needs a positive frequency");
    return std::norm(closed_loop_gain(loop, hz));
}

double filter_resistor_density(const LinearLoop& loop, double hz, double kelvin) {
    require(std::isfinite(hz) && hz > 0 && std::isfinite(kelvin) && kelvin > 0,
            "R1 noise needs a positive frequency and temperature");
    require(loop.r1 > 0 && loop.c1 > 0 && loop.c2 > 0, "R1 noise needs positive R1, C1 and C2");
    const std::complex<double> s(0, 2 * pi * hz);
    std::complex<double> share = (1.0 / (s * loop.c2)) / (loop.r1 + 1.0 / (s * loop.c1) + 1.0 / (s * loop.c2));
    return 4 * boltzmann * kelvin * loop.r1 * std::norm(share);
}

double pulsed_density(double total, double white, double duty) {
    require(std::isfinite(total) && std::isfinite(white) && total >= 0 && white >= 0, "pulsed noise needs finite densities");
    require(std::isfinite(duty) && duty > 0 && duty <= 1, "the duty cycle must lie in (0, 1]");
    return duty * white + duty * duty * std::max(0.0, total - white);
}

double two_line_density(double gain_a, double density_a, double gain_b, double density_b, double density_difference) {
    require(std::isfinite(gain_a) && std::isfinite(gain_b), "two-line noise needs finite gains");
    require(std::isfinite(density_a) && std::isfinite(density_b) && std::isfinite(density_difference) && density_a >= 0 &&
                density_b >= 0 && density_difference >= 0,
            "two-line noise needs finite densities");
    double cross = 0.5 * (density_a + density_b - density_difference);
    double bound = std::sqrt(density_a * density_b);
    require(std::fabs(cross) <= 1.01 * bound + 1e-30, "the difference density needs a correlation above one");
    cross = std::clamp(cross, -bound, bound);
    return std::max(0.0, gain_a * gain_a * density_a + gain_b * gain_b * density_b + 2 * gain_a * gain_b * cross);
}

std::vector<double> edge_timing_density(const std::vector<double>& sweep_hz, const std::vector<double>& voltage_density,
                                        double slew, double reference_hz, const std::vector<double>& offsets) {
    require(std::isfinite(slew) && slew > 0, "an edge needs a positive slew");
    require(std::isfinite(reference_hz) && reference_hz > 0, "the reference rate must be positive");
    check_frequencies(sweep_hz, "the edge sweep");
    require(sweep_hz.back() > 10 * reference_hz, "the edge sweep must reach well past the reference rate");

    double folded = integrate(sweep_hz, voltage_density, 0.5 * reference_hz, sweep_hz.back()) / (slew * slew);
    std::vector<double> timing = resample(sweep_hz, voltage_density, offsets);
    for (double& density : timing)
        density = density / (slew * slew) + 2 * folded / reference_hz;
    return timing;
}

SelfNoise self_noise(const std::vector<StageNoise>& stages, double lines) {
    require(!stages.empty(), "the monitor's self-noise needs its stages");
    require(std::isfinite(lines) && lines >= 0, "the bias lines' timing noise must be finite and not negative");
    std::map<int, double> shared_by_path;
    double own = 0, shared = 0;
    for (const auto& stage : stages) {
        require(std::isfinite(stage.own) && stage.own >= 0 && std::isfinite(stage.shared) && stage.shared >= 0,
                "stage " + stage.name + " needs finite noise that is not negative");
        require(std::isfinite(stage.slope) && stage.slope > 0, "stage " + stage.name + " needs a positive slope");
        require(stage.own + stage.shared > 0, "stage " + stage.name + " carries no noise");
        own += stage.own / (stage.slope * stage.slope);
        shared_by_path[stage.path] += std::sqrt(stage.shared) / stage.slope;
    }
    for (const auto& [path, seconds] : shared_by_path)
        shared += seconds * seconds;
    return {std::sqrt(own), std::sqrt(shared), lines, std::sqrt(own + shared + lines * lines)};
}

double sigma_bias(double sigma, double self_noise) {
    require(std::isfinite(sigma) && sigma > 0, "a sigma reading must be positive");
    require(std::isfinite(self_noise) && self_noise >= 0, "self-noise must be finite and not negative");
    return std::hypot(sigma, self_noise) / sigma - 1;
}

}  // namespace weylock::model
