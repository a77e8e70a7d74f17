// Fits of the block runs

#include "block_fits.hpp"

#include "loop_model.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace weylock::model {

namespace {

constexpr double pi = 3.14159265358979323846;

void check_edges(const std::vector<double>& edges, const std::string& what) {
    for (std::size_t i = 0; i < edges.size(); ++i) {
        if (!std::isfinite(edges[i]))
            throw ModelError(what + " edge " + std::to_string(i) + " is not finite");
        if (i > 0 && !(edges[i] > edges[i - 1]))
            throw ModelError(what + " edges must rise, edge " + std::to_string(i) + " does not");
    }
}

}  // namespace

FilterFit fit_filter(const std::vector<double>& hz, const std::vector<std::complex<double>>& impedance, double low_hz,
                     double fit_hz) {
    if (hz.size() != impedance.size() || hz.size() < 2)
        throw ModelError("the filter fit needs two or more frequencies with one impedance each");
    check_edges(hz, "filter frequency");
    for (const auto& z : impedance)
        if (!std::isfinite(z.real()) || !std::isfinite(z.imag()) || std::abs(z) == 0)
            throw ModelError("the filter impedance holds a value that is not finite or zero");

    // Admittance interpolated on a log frequency scale
    auto admittance = [&](double at) {
        auto upper = std::lower_bound(hz.begin(), hz.end(), at);
        if (upper == hz.begin() && *upper == at)
            return 1.0 / impedance.front();
        if (upper == hz.begin() || upper == hz.end())
            throw ModelError("the filter run does not reach " + std::to_string(at) + " Hz");
        std::size_t i = upper - hz.begin();
        double share = std::log(at / hz[i - 1]) / std::log(hz[i] / hz[i - 1]);
        return 1.0 / (impedance[i - 1] + share * (impedance[i] - impedance[i - 1]));
    };

    // Total capacitance far below the zero
    double total = admittance(low_hz).imag() / (2 * pi * low_hz);
    if (!(total > 0))
        throw ModelError("the filter shows no capacitance at " + std::to_string(low_hz) + " Hz");

    // Y - jw C2 must be R1 in series with C1 = total - C2
    double w = 2 * pi * fit_hz;
    auto y = admittance(fit_hz);
    auto mismatch = [&](double c2) {
        auto branch = 1.0 / (y - std::complex<double>(0, w * c2));
        return branch.imag() + 1 / (w * (total - c2));
    };
    double low = 1e-4 * total, high = 0.5 * total;
    if (mismatch(low) * mismatch(high) > 0)
        throw ModelError("the filter impedance does not fit R1 with C1 and C2");
    for (int step = 0; step < 100; ++step) {
        double middle = 0.5 * (low + high);
        (mismatch(middle) * mismatch(low) > 0 ? low : high) = middle;
    }
    FilterFit fit;
    fit.c2 = 0.5 * (low + high);
    fit.c1 = total - fit.c2;
    fit.r1 = (1.0 / (y - std::complex<double>(0, w * fit.c2))).real();
    if (!(fit.r1 > 0 && fit.c1 > 0 && fit.c2 > 0))
        throw ModelError("the filter fit gave an element that is not positive");
    return fit;
}

DividerCheck check_divider(const std::vector<double>& input, const std::vector<double>& output, int expected, int fewest) {
    check_edges(input, "divider input");
    check_edges(output, "divider output");
    if (expected < 1)
        throw ModelError("a divider check needs a ratio of one or more");

    DividerCheck check;
    check.correct = true;
    for (std::size_t i = 2; i < output.size(); ++i) {
        auto counted = std::lower_bound(input.begin(), input.end(), output[i]) -
                       std::lower_bound(input.begin(), input.end(), output[i - 1]);
        if (counted != expected)
            check.correct = false;
        ++check.periods;
    }
    if (check.periods < fewest)
        check.correct = false;
    if (check.periods > 0 && input.size() >= 2) {
        double input_period = (input.back() - input.front()) / (input.size() - 1);
        check.ratio = (output.back() - output[1]) / check.periods / (expected * input_period);
    }
    return check;
}

double ring_frequency(const std::vector<double>& edges, double from, double to, int fewest) {
    check_edges(edges, "ring");
    if (fewest < 1)
        throw ModelError("a ring frequency needs one whole period or more");
    if (!(std::isfinite(from) && std::isfinite(to) && to > from))
        throw ModelError("the ring window must be finite and end after it starts");
    auto first = std::lower_bound(edges.begin(), edges.end(), from);
    auto last = std::upper_bound(edges.begin(), edges.end(), to);
    if (last - edges.begin() < fewest + 1)
        throw ModelError("the ring run holds fewer than " + std::to_string(fewest) + " whole periods before " +
                         std::to_string(to * 1e9) + " ns");
    if (last - first < fewest + 1)
        first = last - (fewest + 1);
    return (last - first - 1) / (*(last - 1) - *first);
}

double edge_delay(const std::vector<double>& input, const std::vector<double>& output) {
    check_edges(input, "delay input");
    check_edges(output, "delay output");
    if (output.empty())
        throw ModelError("the delay needs one or more output edges");
    double sum = 0;
    for (double edge : output) {
        auto before = std::lower_bound(input.begin(), input.end(), edge);
        if (before == input.begin())
            throw ModelError("an output edge comes before any input edge");
        sum += edge - *(before - 1);
    }
    return sum / output.size();
}

}  // namespace weylock::model
