// Time-interval error and the reference spur

#include "spur.hpp"

#include "edges.hpp"
#include "waveform.hpp"

#include <Eigen/Dense>
#include <fftw3.h>

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>

namespace weylock {

namespace {

// An interval this far from the median period means a missing or an extra edge
constexpr double gap_share = 0.25;

}  // namespace

std::vector<double> time_interval_error(const std::vector<double>& edges) {
    check_times(edges, 3, "TIE");
    const auto count = static_cast<Eigen::Index>(edges.size());

    // Refuse gaps and extra edges
    std::vector<double> intervals;
    for (std::size_t i = 1; i < edges.size(); ++i)
        intervals.push_back(edges[i] - edges[i - 1]);
    std::vector<double> sorted = intervals;
    std::nth_element(sorted.begin(), sorted.begin() + sorted.size() / 2, sorted.end());
    double median = sorted[sorted.size() / 2];
    for (std::size_t i = 0; i < intervals.size(); ++i)
        if (std::fabs(intervals[i] - median) > gap_share * median) {
            char ratio[32];
            std::snprintf(ratio, sizeof ratio, "%.2f", intervals[i] / median);
            throw MeasureError("TIE: the interval after edge " + std::to_string(i) + " is " + ratio +
                               " periods, so an edge is missing or extra");
        }

    Eigen::MatrixXd basis(count, 2);
    Eigen::VectorXd times(count);
    for (Eigen::Index i = 0; i < count; ++i) {
        basis(i, 0) = 1.0;
        basis(i, 1) = double(i);
        times(i) = edges[i] - edges[0];
    }
    Eigen::Vector2d line = basis.colPivHouseholderQr().solve(times);
    Eigen::VectorXd residual = times - basis * line;
    return std::vector<double>(residual.data(), residual.data() + count);
}

double reference_spur_dbc(const std::vector<double>& edges, double reference_hz) {
    check_times(edges, 16, "the spur");
    if (!std::isfinite(reference_hz) || !(reference_hz > 0))
        throw MeasureError("the spur needs a positive, finite reference frequency");
    time_interval_error(edges);

    // Use the edges of whole reference periods only
    double span = edges.back() - edges.front();
    double periods = std::floor(span * reference_hz + 1e-6);
    if (periods < 2)
        throw MeasureError("the spur needs two or more reference periods of edges");
    double period = mean_period(edges);
    std::size_t count = std::size_t(std::llround(periods / reference_hz / period));
    if (count < 8 || count + 1 > edges.size())
        throw MeasureError("too few edges for whole reference periods");
    std::vector<double> used(edges.begin(), edges.begin() + count);

    std::vector<double> tie = time_interval_error(used);
    std::vector<std::complex<double>> spectrum(count / 2 + 1);
    fftw_plan plan = fftw_plan_dft_r2c_1d(int(count), tie.data(), reinterpret_cast<fftw_complex*>(spectrum.data()),
                                          FFTW_ESTIMATE);
    fftw_execute(plan);
    fftw_destroy_plan(plan);

    std::size_t bin = std::size_t(std::llround(periods));
    if (bin == 0 || bin >= spectrum.size())
        throw MeasureError("the reference frequency is above half the edge rate");
    double amplitude = 2.0 * std::abs(spectrum[bin]) / double(count);

    // Narrowband phase modulation: each sideband is beta/2, beta = 2 pi f amplitude
    double beta = 2.0 * M_PI * amplitude / period;
    return 20.0 * std::log10(std::max(beta / 2.0, 1e-15));
}

}  // namespace weylock
