// Time-interval error and the reference spur

#include "spur.hpp"

#include "edges.hpp"
#include "waveform.hpp"

#include <Eigen/Dense>
#include <fftw3.h>

#include <algorithm>
#include <cmath>
#include <complex>

namespace weylock {

std::vector<double> time_interval_error(const std::vector<double>& edges) {
    const auto count = static_cast<Eigen::Index>(edges.size());
    if (count < 3)
        throw MeasureError("TIE needs three or more edges");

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
    if (edges.size() < 16)
        throw MeasureError("the spur needs sixteen or more edges");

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
