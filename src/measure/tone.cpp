// Sine tones at known frequencies

#include "tone.hpp"

#include <Eigen/Dense>

#include <algorithm>
#include <cmath>
#include <string>

namespace weylock {

namespace {

constexpr double pi = 3.14159265358979323846;

}  // namespace

SineFit fit_sines(const std::vector<double>& time, const std::vector<double>& value,
                  const std::vector<double>& hertz, const std::string& what) {
    if (hertz.empty())
        throw MeasureError(what + " needs at least one tone");
    for (double f : hertz)
        if (!std::isfinite(f) || f <= 0)
            throw MeasureError(what + " needs positive, finite tone frequencies");
    const std::size_t columns = 2 + 2 * hertz.size();
    if (time.size() < 4 * columns)
        throw MeasureError(what + " has " + std::to_string(time.size()) + " samples in its window, too few for " +
                           std::to_string(hertz.size()) + " tones");

    // Check the window against the tones
    const double start = time.front(), span = time.back() - time.front();
    double lowest = *std::min_element(hertz.begin(), hertz.end());
    if (span * lowest < 1.0)
        throw MeasureError(what + " spans under one period of its lowest tone");
    for (std::size_t i = 0; i < hertz.size(); ++i)
        for (std::size_t j = i + 1; j < hertz.size(); ++j)
            if (std::fabs(hertz[i] - hertz[j]) * span <= 1.0)
                throw MeasureError(what + " has tones too close to separate over its window");

    // Fit offset, drift and a sine and cosine for each tone
    Eigen::MatrixXd basis(time.size(), columns);
    Eigen::VectorXd target(time.size());
    for (std::size_t row = 0; row < time.size(); ++row) {
        double t = time[row] - start;
        basis(row, 0) = 1.0;
        basis(row, 1) = t / span;
        for (std::size_t k = 0; k < hertz.size(); ++k) {
            basis(row, 2 + 2 * k) = std::sin(2 * pi * hertz[k] * t);
            basis(row, 3 + 2 * k) = std::cos(2 * pi * hertz[k] * t);
        }
        target(row) = value[row];
    }
    Eigen::VectorXd weights = basis.colPivHouseholderQr().solve(target);

    SineFit fit;
    fit.offset = weights(0);
    fit.drift = weights(1) / span;
    fit.residual = std::sqrt((basis * weights - target).squaredNorm() / double(time.size()));
    if (!std::isfinite(fit.offset) || !std::isfinite(fit.drift))
        throw MeasureError(what + " gave no finite fit");
    for (std::size_t k = 0; k < hertz.size(); ++k) {
        double s = weights(2 + 2 * k), c = weights(3 + 2 * k);
        if (!std::isfinite(s) || !std::isfinite(c))
            throw MeasureError(what + " gave no finite fit");
        fit.tones.push_back({hertz[k], std::hypot(s, c), std::atan2(c, s)});
    }
    return fit;
}

std::vector<Tone> fit_tones(const Trace& trace, const std::vector<double>& hertz, double from, double to) {
    check_trace(trace, 2, "tone fit");
    if (!std::isfinite(from) || !std::isfinite(to) || to <= from)
        throw MeasureError("a tone fit needs a window with finite ends in order");
    std::vector<double> time, value;
    for (std::size_t i = 0; i < trace.time.size(); ++i)
        if (trace.time[i] >= from && trace.time[i] <= to) {
            time.push_back(trace.time[i]);
            value.push_back(trace.value[i]);
        }
    return fit_sines(time, value, hertz, "the tone fit").tones;
}

std::vector<Tone> frequency_tones(const std::vector<double>& edges, const std::vector<double>& hertz, double from,
                                  double to) {
    check_times(edges, 2, "frequency tones");
    if (!std::isfinite(from) || !std::isfinite(to) || to <= from)
        throw MeasureError("frequency tones need a window with finite ends in order");
    std::vector<double> time, value;
    for (std::size_t i = 1; i < edges.size(); ++i)
        if (edges[i - 1] >= from && edges[i] <= to) {
            time.push_back(0.5 * (edges[i - 1] + edges[i]));
            value.push_back(1.0 / (edges[i] - edges[i - 1]));
        }
    return fit_sines(time, value, hertz, "the frequency tone fit").tones;
}

}  // namespace weylock
